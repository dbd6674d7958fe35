DAC fit: charge of every cell and the gain law at one control voltage
* --------------------------------------------------------------------------
* fit_dac.sp       DAC cell charges and gain law for the loop model
* --------------------------------------------------------------------------

.option method=trap

.param tvco     = {1/(23*250e6)}
.param vctrl    = 0.325
.param gaincode = 128
.param gainlaw  = 1
* Steps of 10 ps keep the cells within 0.05 % of each other and leave them
* 0.3 % above a 5 ps run. The pump and lock decks take the same step, so the
* model and the rerun at the trimmed code share that bias.
.param tmax     = 10p
.include fit.inc

.csparam tvco     = {tvco}
.csparam gaincode = {gaincode}
.csparam gainlaw  = {gainlaw}
.csparam tmax     = {tmax}
.csparam vsup     = {vdd}

* --------------------------------------------------------------------------
* Supply, bias and DAC
* --------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Iref  vdd   iref  20u
Xbias vdd 0 iref icp ioff idac isen bias

* Pump and sensor bias land on diodes like their own
Nsen  isen  isen  0     0     nmos_lvt  nfin=2  l=42n
Nicp  icp   icp   vdd   vdd   pmos_lvt  nfin=24 l=42n
Nofs  ioff  ioff  0     0     nmos_lvt  nfin=8  l=21n

* vctrl is held, so every charge belongs to one control voltage. The 10 Ohm
* keeps the ammeter out of a loop of ideal sources.
Vctl  vset  0     {vctrl}
Rctl  vset  vctrl 10
Cctl  vctrl 0     100p

Xdac  vdd 0 win
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16
+ th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 bn0
+ bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 idac daco dac
Vqdac daco  vctrl 0

* --------------------------------------------------------------------------
* Window and cell selects from the divider and logic through 1 kOhm
* --------------------------------------------------------------------------
* The control section writes every waveform.

Vwin  wins  0     pwl(0 0 1 0)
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
let win4  = 4*tvco
let ncell = 34
let slot  = 1.05n
let gainfails = 0
let fixedfull = 0

* --------------------------------------------------------------------------
* Slots
* --------------------------------------------------------------------------
* Each slot changes the selects at its start and opens one window 0.2 ns
* later. Every cell has a slot of its own with a window of 4 TVCO, and
* empty slots (cell 34) come first, in the middle and last. The first one
* settles the bias. Four more slots open windows of 4 x 200 ps for an
* empty window, cells 0 and 16 and another empty one, since a cell's
* charge is not quite proportional to its window.

compose cellof values 34 34 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 34 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 34 0 16 34
let nslot  = length(cellof)
let nshort = nslot - 4
let wlong  = 4*200p
let slong  = 1.2n
if abs(wlong - win4) < 50p
  echo "error: the VCO period of the fit is too close to 200 ps"
  quit 1
end
let tslot = vector(nslot)
let wslot = vector(nslot)
let lslot = vector(nslot)
let s = 0
while s < nslot
  if s < nshort
    let tslot[s] = 0.5n + s*slot
    let wslot[s] = win4
    let lslot[s] = slot
  else
    let tslot[s] = 0.5n + nshort*slot + (s - nshort)*slong
    let wslot[s] = wlong
    let lslot[s] = slong
  end
  let s = s + 1
end
let sel = vector(nslot*ncell)*0
let s = 0
while s < nslot
  if cellof[s] < ncell
    let idx = s*ncell + cellof[s]
    let sel[idx] = 1
  end
  let s = s + 1
end
let nfull = 2
compose fullof values 0 1

* Window pulses, four points each
let wwin = vector(8*nslot)*0
let s = 0
while s < nslot
  let tw = tslot[s] + 0.2n
  let i  = 8*s
  let wwin[i]   = tw - h
  let wwin[i+2] = tw + h
  let wwin[i+3] = vsup
  let wwin[i+4] = tw + wslot[s] - h
  let wwin[i+5] = vsup
  let wwin[i+6] = tw + wslot[s] + h
  let s = s + 1
end
alter @vwin[pwl] = wwin

* Select of every cell, two points a slot
let j = 0
while j < ncell
  let wsel = vector(4*nslot)*0
  let last = 0
  let s = 0
  while s < nslot
    let ts  = tslot[s]
    let idx = s*ncell + j
    let now = vsup*sel[idx]
    let i = 4*s
    let wsel[i]   = ts - h
    let wsel[i+1] = last
    let wsel[i+2] = ts + h
    let wsel[i+3] = now
    let last = now
    let s = s + 1
  end
  alter @vs{$&j}[pwl] = wsel
  let j = j + 1
end

* --------------------------------------------------------------------------
* Cell run
* --------------------------------------------------------------------------
* meas integ is biased on these pulses, so the charge is the running
* integral of the ammeter current, read at each slot's ends. Charges are
* positive out of vctrl.

let tstop = tslot[nslot - 1] + slong + 0.1n
tran 1p $&tstop 0 $&tmax
let qrun = integ(i(vqdac))
let q = vector(nslot)
let fails = 0
let s = 0
while s < nslot
  let ta = tslot[s]
  let tb = ta + lslot[s]
  let qa = -1e9
  let qb = -1e9
  meas tran qa find qrun at=$&ta > /dev/null
  meas tran qb find qrun at=$&tb > /dev/null
  let fails = fails + (qa eq -1e9) + (qb eq -1e9)
  let q[s] = qa - qb
  let s = s + 1
end
if fails > 0
  echo "error: $&fails charge measures failed"
  quit 1
end

let qempty = (q[1] + q[19] + q[37])/3
let spread = max(max(q[1], q[19]), q[37]) - min(min(q[1], q[19]), q[37])
echo "dac_empty_c = $&qempty"
echo "dac_empty_spread_c = $&spread"

* Fixed charge of a thermometer cell's window, from cells 0 and 16 at both
* window lengths. It is taken out of every thermometer cell's current, and
* the binary cells keep their whole charge as current.
let qlong = (q[nshort] + q[nslot - 1])/2
let q1a = q[2] - qempty
let q1b = q[18] - qempty
let q2a = q[nshort + 1] - qlong
let q2b = q[nshort + 2] - qlong
let window_c = ((wlong*q1a - win4*q2a) + (wlong*q1b - win4*q2b))/(2*(wlong - win4))
echo "dac_window_c = $&window_c"
let const.fixedfull = 31*window_c/win4

let s = 0
while s < nshort
  if cellof[s] < ncell
    let i = cellof[s]
    let cur = (q[s] - qempty - window_c)/win4
    if i >= 31
      let cur = (q[s] - qempty)/win4
    end
    if i < 31
      echo "dac_th{$&i}_a = $&cur"
    else
      let b = i - 31
      echo "dac_bn{$&b}_a = $&cur"
    end
  end
  let s = s + 1
end

* --------------------------------------------------------------------------
* Gain law
* --------------------------------------------------------------------------
* The full-scale current is measured at every multiple of 32 and at the
* codes of the five low bits alone, over code 0 and over code 224. A code
* is its multiple of 32 plus the low bits' increments, taken on a line
* between those at code 0 and those at code 224 by the high bits' value.
* The low bits give 2 to 5 % less at the top, where the cell bias diode
* sits higher (66 mV at ss), and their increments at code 0 alone put false
* falls of up to 0.4 LSB at the carries into 192 and 224. The steps that
* mismatch leaves at the carries of the three high bits are measured, not
* interpolated (seed 4 at tt falls 1.2 % from code 191 to 192). Codes 191
* and 255 are measured as checks of that sum. Each code starts from its own
* operating point, so the cell bias has settled, and its two slots hold an
* empty window and word 255. A slot of word 255 ahead of them moved no
* factor by more than 0.01 % (seed 4 at tt), so it is left out. The factor
* is the full-scale current over that at code 128, both without the 31
* thermometer cells' fixed window charge, which the model adds unscaled.

setplot const
if gainlaw = 1
  compose codes values 0 1 2 4 8 16 32 64 96 128 160 192 224 225 226 228 232 240 191 255
  let ncode = length(codes)
  let iful = vector(ncode)
  let j = 0
  while j < ncell
    let wsel = vector(4*nfull)*0
    let last = 0
    let s = 0
    while s < nfull
      let ts  = 0.5n + s*slot
      let now = vsup*fullof[s]
      let i = 4*s
      let wsel[i]   = ts - h
      let wsel[i+1] = last
      let wsel[i+2] = ts + h
      let wsel[i+3] = now
      let last = now
      let s = s + 1
    end
    alter @vs{$&j}[pwl] = wsel
    let j = j + 1
  end
  let tstop = 0.5n + nfull*slot + 0.1n
  let n = 0
  while n < ncode
    let code = codes[n]
    let k = 0
    while k < 8
      let level = vsup*(floor(code/2^k) - 2*floor(code/2^(k + 1)))
      alter vk{$&k} dc = $&level
      let k = k + 1
    end
    tran 1p $&tstop 0 $&tmax
    let qrun = integ(i(vqdac))
    let qg = vector(nfull)
    let s = 0
    while s < nfull
      let ta = 0.5n + s*slot
      let tb = ta + slot
      let qa = -1e9
      let qb = -1e9
      meas tran qa find qrun at=$&ta > /dev/null
      meas tran qb find qrun at=$&tb > /dev/null
      let const.gainfails = const.gainfails + (qa eq -1e9) + (qb eq -1e9)
      let qg[s] = qa - qb
      let s = s + 1
    end
    let const.iful[n] = (qg[1] - qg[0])/win4
    destroy
    setplot const
    let n = n + 1
  end
  if gainfails > 0
    echo "error: $&gainfails gain law measures failed"
    quit 1
  end

  * iful holds codes 0, 1, 2, 4, 8, 16, then 32 to 224 at 6 to 12, the low
  * bits over 224 at 13 to 17, and the checks 191 and 255 at 18 and 19
  let lowbase = vector(5)
  let lowtop  = vector(5)
  let k = 0
  while k < 5
    let lowbase[k] = iful[k + 1] - iful[0]
    let lowtop[k]  = iful[k + 13] - iful[12]
    let k = k + 1
  end
  let middle = iful[9]
  let full191 = 0
  let code = 0
  while code < 256
    let high = floor(code/32)
    let full = iful[0]
    if high > 0
      let full = iful[high + 5]
    end
    let k = 0
    while k < 5
      let low = lowbase[k] + (lowtop[k] - lowbase[k])*high/7
      let full = full + low*(floor(code/2^k) - 2*floor(code/2^(k + 1)))
      let k = k + 1
    end
    if code = 191
      let full191 = full
    end
    let factor = (full - fixedfull)/(middle - fixedfull)
    echo "dac_gain_factor_$&code = $&factor"
    let code = code + 1
  end
  let check = 100*(full191/iful[18] - 1)
  echo "dac_gain_sum_check_191_pct = $&check"
  let check = 100*(full/iful[19] - 1)
  echo "dac_gain_sum_check_255_pct = $&check"
end
.endc

.end
