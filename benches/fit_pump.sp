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
* alone for T. The first cycle settles the bias nodes. The five lock cycles
* take T in the order of the lock deck, mixed as the modulator mixes it,
* because each UP pulse leaves icp a little lower for the next one: at ss
* the same cycles in rising order gave a current 0.5 % lower.

compose kind  values 0 0   0 0         0   0 1 1 2 3 3
compose width values 2 2.5 1 2.9921875 1.5 2 1 3 2 1 3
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
* The UP current is the slope of the lock cycles' charge against T. The
* model adds cp_up_fixed_c + cp_reset_c after the later edge of every
* cycle, so only their sum counts: cp_up_fixed_c is the intercept of
* UP-alone pulses with the UP side of the reset overlap, and cp_reset_c the
* rest of the lock cycles' intercept once the window is taken out. Charges
* are positive into vctrl, currents positive in their own sense.

let tl = vector(5)
let ql = vector(5)
let k = 0
while k < 5
  let tl[k] = width[k + 1]*tvco
  let ql[k] = q[k + 1]
  let k = k + 1
end
let tm = mean(tl)
let qm = mean(ql)
let up_a = mean((tl - tm)*(ql - qm))/mean((tl - tm)*(tl - tm))
let lock_c = qm - up_a*tm
let up_line_worst = vecmax(abs(ql - lock_c - up_a*tl))
let off_a = -q[8]/win4
let alone_a = (q[7] - q[6])/((width[7] - width[6])*tvco)
let up_c = q[6] - alone_a*width[6]*tvco + alone_a*trst
let reset_c = lock_c + off_a*win4 - up_c
let dn_a = -(q[10] - q[9])/((width[10] - width[9])*tvco)

echo "cp_up_a = $&up_a"
echo "cp_up_fixed_c = $&up_c"
echo "cp_offset_a = $&off_a"
echo "cp_reset_c = $&reset_c"
echo "cp_dn_a = $&dn_a"
echo "up_line_worst_c = $&up_line_worst"
.endc

.end
