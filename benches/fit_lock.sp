Pump and DAC charge against p in lock timing on the loop filter
* --------------------------------------------------------------------------
* fit_lock.sp      Pump and DAC charge of each lock cycle
* --------------------------------------------------------------------------

.option method=trap

.param tvco     = {1/(23.015625*250e6)}
.param trst     = 40p
.param vctrl    = 0.325
.param lead     = 0
.param start    = 0
.param gaincode = 128
.param tmax     = 10p
.include fit.inc

.csparam tvco     = {tvco}
.csparam trst     = {trst}
.csparam lead     = {lead}
.csparam start    = {start}
.csparam tmax     = {tmax}
.csparam vsup     = {vdd}

* --------------------------------------------------------------------------
* Supply, bias, pump and DAC
* --------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Iref  vdd   iref  20u
Xbias vdd 0 iref icp ioff idac isen bias

* Sensor bias lands on a diode like the sensor's own
Nsen  isen  isen  0     0     nmos_lvt  nfin=2  l=42n

* --------------------------------------------------------------------------
* Loop filter
* --------------------------------------------------------------------------
* vctrl swings on C2 during UP and the window as it does in the loop, and
* the pump and DAC currents follow it. C1 is held at the lock voltage
* through 1 kOhm, which keeps the mean over some four reference cycles and
* leaves each cycle's swing alone.

Xlf   vctrl v1 0 lf
Vhold vset  0     {vctrl}
Rhold vset  v1    1k
.ic v(vctrl)={vctrl} v(v1)={vctrl}

Xcp   vdd 0 up dn win icp ioff cpo cp
Vqcp  cpo   vctrl 0

Xdac  vdd 0 win
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16
+ th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 bn0
+ bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 idac daco dac
Vqdac daco  vctrl 0

* --------------------------------------------------------------------------
* Detector, divider and logic edges through 1 kOhm
* --------------------------------------------------------------------------
* The control section writes every waveform.

Vup   ups   0     pwl(0 0 1 0)
Vdn   dns   0     pwl(0 0 1 0)
Vwin  wins  0     pwl(0 0 1 0)
Rup   ups   up    1k
Rdn   dns   dn    1k
Rwin  wins  win   1k

Vs0   ss0   0     pwl(0 0 1 0)
Vs1   ss1   0     pwl(0 0 1 0)
Vs2   ss2   0     pwl(0 0 1 0)
Vs3   ss3   0     pwl(0 0 1 0)
Vs4   ss4   0     pwl(0 0 1 0)
Vs5   ss5   0     pwl(0 0 1 0)
Vs6   ss6   0     pwl(0 0 1 0)
Vs7   ss7   0     pwl(0 0 1 0)
Vs8   ss8   0     pwl(0 0 1 0)
Vs9   ss9   0     pwl(0 0 1 0)
Vs10  ss10  0     pwl(0 0 1 0)
Vs11  ss11  0     pwl(0 0 1 0)
Vs12  ss12  0     pwl(0 0 1 0)
Vs13  ss13  0     pwl(0 0 1 0)
Vs14  ss14  0     pwl(0 0 1 0)
Vs15  ss15  0     pwl(0 0 1 0)
Vs16  ss16  0     pwl(0 0 1 0)
Vs17  ss17  0     pwl(0 0 1 0)
Vs18  ss18  0     pwl(0 0 1 0)
Vs19  ss19  0     pwl(0 0 1 0)
Vs20  ss20  0     pwl(0 0 1 0)
Vs21  ss21  0     pwl(0 0 1 0)
Vs22  ss22  0     pwl(0 0 1 0)
Vs23  ss23  0     pwl(0 0 1 0)
Vs24  ss24  0     pwl(0 0 1 0)
Vs25  ss25  0     pwl(0 0 1 0)
Vs26  ss26  0     pwl(0 0 1 0)
Vs27  ss27  0     pwl(0 0 1 0)
Vs28  ss28  0     pwl(0 0 1 0)
Vs29  ss29  0     pwl(0 0 1 0)
Vs30  ss30  0     pwl(0 0 1 0)
Vs31  ss31  0     pwl(0 0 1 0)
Vs32  ss32  0     pwl(0 0 1 0)
Vs33  ss33  0     pwl(0 0 1 0)

Rs0   ss0   th0   1k
Rs1   ss1   th1   1k
Rs2   ss2   th2   1k
Rs3   ss3   th3   1k
Rs4   ss4   th4   1k
Rs5   ss5   th5   1k
Rs6   ss6   th6   1k
Rs7   ss7   th7   1k
Rs8   ss8   th8   1k
Rs9   ss9   th9   1k
Rs10  ss10  th10  1k
Rs11  ss11  th11  1k
Rs12  ss12  th12  1k
Rs13  ss13  th13  1k
Rs14  ss14  th14  1k
Rs15  ss15  th15  1k
Rs16  ss16  th16  1k
Rs17  ss17  th17  1k
Rs18  ss18  th18  1k
Rs19  ss19  th19  1k
Rs20  ss20  th20  1k
Rs21  ss21  th21  1k
Rs22  ss22  th22  1k
Rs23  ss23  th23  1k
Rs24  ss24  th24  1k
Rs25  ss25  th25  1k
Rs26  ss26  th26  1k
Rs27  ss27  th27  1k
Rs28  ss28  th28  1k
Rs29  ss29  th29  1k
Rs30  ss30  th30  1k
Rs31  ss31  bn0   1k
Rs32  ss32  bn1   1k
Rs33  ss33  bn2   1k


* --------------------------------------------------------------------------
* Gain code
* --------------------------------------------------------------------------

Vk0   gk0   0     {vdd*(floor(gaincode/1)   - 2*floor(gaincode/2))}
Vk1   gk1   0     {vdd*(floor(gaincode/2)   - 2*floor(gaincode/4))}
Vk2   gk2   0     {vdd*(floor(gaincode/4)   - 2*floor(gaincode/8))}
Vk3   gk3   0     {vdd*(floor(gaincode/8)   - 2*floor(gaincode/16))}
Vk4   gk4   0     {vdd*(floor(gaincode/16)  - 2*floor(gaincode/32))}
Vk5   gk5   0     {vdd*(floor(gaincode/32)  - 2*floor(gaincode/64))}
Vk6   gk6   0     {vdd*(floor(gaincode/64)  - 2*floor(gaincode/128))}
Vk7   gk7   0     {vdd*(floor(gaincode/128) - 2*floor(gaincode/256))}
Rk0   gk0   gain0 1k
Rk1   gk1   gain1 1k
Rk2   gk2   gain2 1k
Rk3   gk3   gain3 1k
Rk4   gk4   gain4 1k
Rk5   gk5   gain5 1k
Rk6   gk6   gain6 1k
Rk7   gk7   gain7 1k

.control
set noaskquit
let edge  = 18p
let h     = edge/2
let tref  = 4n
let win4  = 4*tvco
let ncell = 34

* --------------------------------------------------------------------------
* Cycles
* --------------------------------------------------------------------------
* Cycle k is centred on c = 1.5 ns + k tref. The window opens at E = c + p
* TVCO for 4 TVCO and DIV follows E by 2 TVCO. REF comes lead ahead of c,
* where the loop places it so that a cycle at p = 0 and word 128 leaves no
* charge, and UP runs from REF to DIV plus the reset, DN for the reset. The
* word is 128 + 128 p. The first cycle settles the bias nodes, and the p
* order of the others is mixed as the modulator mixes it. The list holds
* 2 + p, because compose reads a minus sign after a number as a
* subtraction.

if abs(lead) > 1n
  echo "error: a lead of $&lead s would move REF out of its cycle"
  quit 1
end

compose width values 2   2.5 1 2.9921875 1.5 2
compose word  values 128 192 0 255       64  128
let pv = width - 2
let ncycle = length(pv)

* Thermometer cells by data-weighted averaging from cell start, as the
* logic selects them. Selects change 1.4 ns ahead of REF, clear of every
* window. The cells a few cycles select move the DAC slope by about 1 % rms
* with mismatch, so the bench picks the start whose selection gives the mean
* cell's slope by the fitted cell currents (residual point), which must see
* these same lists.
let sel = vector(ncycle*ncell)*0
let pointer = start
let k = 0
while k < ncycle
  let therm = floor(word[k]/8)
  let bits  = word[k] - 8*therm
  let j = 0
  while j < therm
    let cell = pointer + j - 31*floor((pointer + j)/31)
    let idx = k*ncell + cell
    let sel[idx] = 1
    let j = j + 1
  end
  let pointer = pointer + therm - 31*floor((pointer + therm)/31)
  let b2 = floor(bits/4)
  let b1 = floor((bits - 4*b2)/2)
  let b0 = bits - 4*b2 - 2*b1
  let idx = k*ncell + 31
  let sel[idx]     = b0
  let sel[idx + 1] = b1
  let sel[idx + 2] = b2
  let k = k + 1
end

* Each pulse is four points, rising from 0 and falling back
let wup  = vector(8*ncycle)*0
let wdn  = vector(8*ncycle)*0
let wwin = vector(8*ncycle)*0
let k = 0
while k < ncycle
  let c    = 1.5n + k*tref
  let tdiv = c + (2 + pv[k])*tvco
  let te   = tdiv - 2*tvco
  let i = 8*k
  let wup[i]    = c - lead - h
  let wup[i+2]  = c - lead + h
  let wup[i+3]  = vsup
  let wup[i+4]  = tdiv + trst - h
  let wup[i+5]  = vsup
  let wup[i+6]  = tdiv + trst + h
  let wdn[i]    = tdiv - h
  let wdn[i+2]  = tdiv + h
  let wdn[i+3]  = vsup
  let wdn[i+4]  = tdiv + trst - h
  let wdn[i+5]  = vsup
  let wdn[i+6]  = tdiv + trst + h
  let wwin[i]   = te - h
  let wwin[i+2] = te + h
  let wwin[i+3] = vsup
  let wwin[i+4] = te + win4 - h
  let wwin[i+5] = vsup
  let wwin[i+6] = te + win4 + h
  let k = k + 1
end
alter @vup[pwl]  = wup
alter @vdn[pwl]  = wdn
alter @vwin[pwl] = wwin

let j = 0
while j < ncell
  let wsel = vector(4*ncycle)*0
  let last = 0
  let k = 0
  while k < ncycle
    let ts  = 1.5n + k*tref - 1.4n
    let idx = k*ncell + j
    let now = vsup*sel[idx]
    let i = 4*k
    let wsel[i]   = ts - h
    let wsel[i+1] = last
    let wsel[i+2] = ts + h
    let wsel[i+3] = now
    let last = now
    let k = k + 1
  end
  alter @vs{$&j}[pwl] = wsel
  let j = j + 1
end

* --------------------------------------------------------------------------
* Run and cycle charges
* --------------------------------------------------------------------------
* meas integ is biased on these pulses, so each charge is read from the
* running integral of its ammeter current. The pump charge is positive into
* vctrl and the DAC charge positive out of it, so both rise with p. The net
* charge of a cycle and vctrl at REF show how near the loop's own lock
* point the run stayed.

let tstop = 1.5n + ncycle*tref
tran 1p $&tstop 0 $&tmax
let qcp  = integ(i(vqcp))
let qdac = integ(i(vqdac))
let fails = 0
let net = 0
let vref = 0
let k = 1
while k < ncycle
  let ta = 1.5n + k*tref - 1.45n
  let tb = ta + tref
  let tr = 1.5n + k*tref - lead
  let a1 = -1e9
  let b1 = -1e9
  let a2 = -1e9
  let b2 = -1e9
  let vr = -1e9
  meas tran a1 find qcp at=$&ta > /dev/null
  meas tran b1 find qcp at=$&tb > /dev/null
  meas tran a2 find qdac at=$&ta > /dev/null
  meas tran b2 find qdac at=$&tb > /dev/null
  meas tran vr find v(vctrl) at=$&tr > /dev/null
  let bad = (a1 eq -1e9) + (b1 eq -1e9) + (a2 eq -1e9) + (b2 eq -1e9) + (vr eq -1e9)
  let fails = fails + bad
  if bad = 0
    let p    = pv[k]
    let pump = b1 - a1
    let dac  = a2 - b2
    let net  = net + (pump - dac)/(ncycle - 1)
    let vref = vref + vr/(ncycle - 1)
    echo "lock_charge = $&p $&pump $&dac"
  end
  let k = k + 1
end
if fails > 0
  echo "error: $&fails charge measures failed"
  quit 1
end
echo "lock_net_c = $&net"
echo "lock_vctrl_ref_v = $&vref"
.endc

.end
