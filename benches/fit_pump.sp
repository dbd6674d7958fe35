Pump fit: UP, reset, DN and offset charges at one control voltage
* --------------------------------------------------------------------------
* fit_pump.sp      Pump charges for the loop model
* --------------------------------------------------------------------------

.option method=trap

.param tvco  = {1/(23*250e6)}
.param trst  = 40p
.param vctrl = 0.325
.param tmax  = 10p
.include fit.inc

.csparam tvco  = {tvco}
.csparam trst  = {trst}
.csparam tmax  = {tmax}
.csparam vsup  = {vdd}

* --------------------------------------------------------------------------
* Supply, bias and pump
* --------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Iref  vdd   iref  20u
Xbias vdd 0 iref icp ioff idac isen bias

* Sensor and DAC bias land on diodes like their own
Nsen  isen  isen  0     0     nmos_lvt  nfin=2  l=42n
Ndac  idac  idac  vdd   vdd   pmos_slvt nfin=64 l=21n

* vctrl is held, so every charge belongs to one control voltage. The 10 Ohm
* keeps the ammeter out of a loop of ideal sources.
Vctl  vset  0     {vctrl}
Rctl  vset  vctrl 10
Cctl  vctrl 0     100p

Xcp   vdd 0 up dn win icp ioff cpo cp
Vqcp  cpo   vctrl 0

* --------------------------------------------------------------------------
* Detector and divider edges through 1 kOhm, written by the control section
* --------------------------------------------------------------------------

Vup   ups   0     pwl(0 0 1 0)
Vdn   dns   0     pwl(0 0 1 0)
Vwin  wins  0     pwl(0 0 1 0)
Rup   ups   up    1k
Rdn   dns   dn    1k
Rwin  wins  win   1k

.control
set noaskquit
let edge = 18p
let h    = edge/2
let tref = 4n
let win4 = 4*tvco

* --------------------------------------------------------------------------
* Cycles
* --------------------------------------------------------------------------
* REF edge k is at 1.5 ns + k tref, and T is DIV - REF in VCO periods.
* Kinds: 0 lock (UP from REF to DIV plus the reset, DN for the reset,
* window from E = DIV - 2 TVCO), 1 UP alone for T, 2 window alone, 3 DN
* alone for T. The first two cycles settle the bias nodes.

compose kind  values 0 0 1 1 1 0   0   2 3 3
compose width values 2 2 1 2 3 1.5 2.5 2 1 3
let ncycle = length(kind)

* Each pulse is four points, rising from 0 and falling back
let wup  = vector(8*ncycle)*0
let wdn  = vector(8*ncycle)*0
let wwin = vector(8*ncycle)*0
let k = 0
while k < ncycle
  let c    = 1.5n + k*tref
  let tdiv = c + width[k]*tvco
  let u0 = c
  let u1 = c + 2*edge
  let uv = 0
  let d0 = c
  let d1 = c + 2*edge
  let dv = 0
  let w0 = tdiv - 2*tvco
  let w1 = w0 + 2*edge
  let wv = 0
  if kind[k] = 0
    let u1 = tdiv + trst
    let uv = vsup
    let d0 = tdiv
    let d1 = tdiv + trst
    let dv = vsup
    let w1 = w0 + win4
    let wv = vsup
  end
  if kind[k] = 1
    let u1 = tdiv
    let uv = vsup
  end
  if kind[k] = 2
    let w1 = w0 + win4
    let wv = vsup
  end
  if kind[k] = 3
    let d1 = c + width[k]*tvco
    let dv = vsup
  end
  let i = 8*k
  let wup[i]    = u0 - h
  let wup[i+2]  = u0 + h
  let wup[i+3]  = uv
  let wup[i+4]  = u1 - h
  let wup[i+5]  = uv
  let wup[i+6]  = u1 + h
  let wdn[i]    = d0 - h
  let wdn[i+2]  = d0 + h
  let wdn[i+3]  = dv
  let wdn[i+4]  = d1 - h
  let wdn[i+5]  = dv
  let wdn[i+6]  = d1 + h
  let wwin[i]   = w0 - h
  let wwin[i+2] = w0 + h
  let wwin[i+3] = wv
  let wwin[i+4] = w1 - h
  let wwin[i+5] = wv
  let wwin[i+6] = w1 + h
  let k = k + 1
end
alter @vup[pwl]  = wup
alter @vdn[pwl]  = wdn
alter @vwin[pwl] = wwin

* --------------------------------------------------------------------------
* Run and cycle charges
* --------------------------------------------------------------------------
* meas integ is biased on these pulses, so the charge is the running
* integral of the ammeter current, read at each cycle's ends.

let tstop = 1.5n + ncycle*tref
tran 1p $&tstop 0 $&tmax
let qrun = integ(i(vqcp))
let q = vector(ncycle)
let fails = 0
let k = 0
while k < ncycle
  let ta = 1.5n + k*tref - 1.45n
  let tb = ta + tref
  let qa = -1e9
  let qb = -1e9
  meas tran qa find qrun at=$&ta > /dev/null
  meas tran qb find qrun at=$&tb > /dev/null
  let fails = fails + (qa eq -1e9) + (qb eq -1e9)
  let q[k] = qb - qa
  let k = k + 1
end
if fails > 0
  echo "error: $&fails charge measures failed"
  quit 1
end

* --------------------------------------------------------------------------
* Keys
* --------------------------------------------------------------------------
* UP current and fixed charge by least squares over the three widths. The
* model adds cp_up_fixed_c + cp_reset_c after the later edge of every
* cycle, so the fixed charge holds the UP side of the reset overlap and the
* reset charge only what the DN side adds, with the window taken out.
* Charges are positive into vctrl, currents positive in their own sense.

let tu = vector(3)
let qu = vector(3)
let tu[0] = width[2]*tvco
let tu[1] = width[3]*tvco
let tu[2] = width[4]*tvco
let qu[0] = q[2]
let qu[1] = q[3]
let qu[2] = q[4]
let tm = mean(tu)
let qm = mean(qu)
let up_a = mean((tu - tm)*(qu - qm))/mean((tu - tm)*(tu - tm))
let up_alone_c = qm - up_a*tm
let up_line_worst = vecmax(abs(qu - up_alone_c - up_a*tu))
let up_c = up_alone_c + up_a*trst
let off_a = -q[7]/win4
let r5 = q[5] - (up_a*width[5]*tvco + up_c) + off_a*win4
let r6 = q[6] - (up_a*width[6]*tvco + up_c) + off_a*win4
let reset_c = (r5 + r6)/2
let dn_a = -(q[9] - q[8])/((width[9] - width[8])*tvco)

echo "cp_up_a = $&up_a"
echo "cp_up_fixed_c = $&up_c"
echo "cp_offset_a = $&off_a"
echo "cp_reset_c = $&reset_c"
echo "cp_dn_a = $&dn_a"
echo "up_line_worst_c = $&up_line_worst"
.endc

.end
