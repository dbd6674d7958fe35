Pump noise: UP source, DN sink and window sinks into a held vctrl
* --------------------------------------------------------------------------
* noise_pump.sp    Current noise of pump, offset sink and DAC into vctrl
* --------------------------------------------------------------------------

.param vctrl = 0.325
.include fit.inc

* The default sparse solver, because KLU gives wrong .noise results
.option sparse

.csparam vsup = {vdd}

* --------------------------------------------------------------------------
* Supply, bias, pump and DAC
* --------------------------------------------------------------------------
* The 20 uA reference is an ideal source, so the bias mirrors' own noise is
* all that reaches the outputs from it.

Vdd   vdd   0     {vdd}
Iref  vdd   iref  20u
Xbias vdd 0 iref icp ioff idac isen bias

* Sensor bias lands on a diode like the sensor's own
Nsen  isen  isen  0     0     nmos_lvt  nfin=2  l=42n

Xcp   vdd 0 up dn win icp ioff vctrl cp
Xdac  vdd 0 win
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16
+ th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 bn0
+ bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 idac vctrl dac

* --------------------------------------------------------------------------
* vctrl held at the lock voltage
* --------------------------------------------------------------------------
* The noiseless 1 Ohm carries the outputs' noise current into Vhold, and
* Hmeas gives it as a voltage (1 V per A).

Vhold hold  0     {vctrl}
Rhold hold  vctrl 1  noisy=0
Hmeas meas  0     Vhold 1

* --------------------------------------------------------------------------
* Logic levels through 1 kOhm, set by the control section
* --------------------------------------------------------------------------
* The DAC word is 128, mid-code, which selects thermometer cells 0 to 15,
* and the gain code is 128.

Vup   ups   0     0
Vdn   dns   0     0
Vwin  wins  0     0
Vsel  sel   0     {vdd}
Vgain gset  0     {vdd}
Rup   ups   up    1k
Rdn   dns   dn    1k
Rwin  wins  win   1k
Rg7   gset  gain7 1k
Rg0   gain0 0     1k
Rg1   gain1 0     1k
Rg2   gain2 0     1k
Rg3   gain3 0     1k
Rg4   gain4 0     1k
Rg5   gain5 0     1k
Rg6   gain6 0     1k

Rt0   sel   th0   1k
Rt1   sel   th1   1k
Rt2   sel   th2   1k
Rt3   sel   th3   1k
Rt4   sel   th4   1k
Rt5   sel   th5   1k
Rt6   sel   th6   1k
Rt7   sel   th7   1k
Rt8   sel   th8   1k
Rt9   sel   th9   1k
Rt10  sel   th10  1k
Rt11  sel   th11  1k
Rt12  sel   th12  1k
Rt13  sel   th13  1k
Rt14  sel   th14  1k
Rt15  sel   th15  1k
Rt16  th16  0     1k
Rt17  th17  0     1k
Rt18  th18  0     1k
Rt19  th19  0     1k
Rt20  th20  0     1k
Rt21  th21  0     1k
Rt22  th22  0     1k
Rt23  th23  0     1k
Rt24  th24  0     1k
Rt25  th25  0     1k
Rt26  th26  0     1k
Rt27  th27  0     1k
Rt28  th28  0     1k
Rt29  th29  0     1k
Rt30  th30  0     1k
Rb0   bn0   0     1k
Rb1   bn1   0     1k
Rb2   bn2   0     1k

* Input of the noise runs, which only report output noise
Vnin  nin   0     dc 0 ac 1
Rnin  nin   0     1k  noisy=0

.control
set noaskquit
option gminsteps=0

* --------------------------------------------------------------------------
* On-state runs
* --------------------------------------------------------------------------
* Runs: 0 UP alone, 1 DN alone, 2 offset sink alone (window with the DAC
* word at zero), 3 offset sink and DAC at mid-code. Each gives the current
* that flows and a spectrum S(f) = W + F/f fitted through 1 kHz and 1 MHz.
* The loop passes pump noise up to about 10 MHz, and the bias mirrors' noise
* falls by a fifth from 1 to 10 MHz, so a white part read at 10 MHz would
* understate the band.

let fl   = 1e3
let fh   = 1e6
let nrun = 4
let idc  = vector(nrun)
let wrun = vector(nrun)
let frun = vector(nrun)
let run  = 0
while run < nrun
  let u = vsup*(run eq 0)
  let d = vsup*(run eq 1)
  let w = vsup*(run ge 2)
  let t = vsup*(run eq 3)
  alter vup dc = $&u
  alter vdn dc = $&d
  alter vwin dc = $&w
  alter vsel dc = $&t
  op
  let const.idc[const.run] = abs(i(vhold))
  setplot const
  destroy all
  noise v(meas) vnin dec 1 $&fl $&fh
  setplot previous
  let n = onoise_spectrum^2
  let const.frun[const.run] = (n[0] - n[3])/(1/const.fl - 1/const.fh)
  let const.wrun[const.run] = n[3] - const.frun[const.run]/const.fh
  setplot const
  destroy all
  let run = run + 1
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
* The shares of each reference cycle are applied by the bench script.

if vecmin(wrun) <= 0 | vecmin(frun) <= 0
  echo "error: a fitted white or flicker part is not positive"
  quit 1
end
if idc[0] < 100u | idc[1] < 100u | idc[2] < 20u | idc[3] < idc[2] + 20u
  echo "error: a pump or DAC current is off in its on-state run"
  quit 1
end
let x = idc[0]
echo "pump_up_a = $&x"
let x = wrun[0]
echo "pump_up_white_a2hz = $&x"
let x = frun[0]
echo "pump_up_flicker_a2 = $&x"
let x = idc[1]
echo "pump_dn_a = $&x"
let x = wrun[1]
echo "pump_dn_white_a2hz = $&x"
let x = frun[1]
echo "pump_dn_flicker_a2 = $&x"
let x = idc[2]
echo "pump_offset_a = $&x"
let x = wrun[2]
echo "pump_offset_white_a2hz = $&x"
let x = frun[2]
echo "pump_offset_flicker_a2 = $&x"
let x = idc[3]
echo "pump_window_a = $&x"
let x = wrun[3]
echo "pump_window_white_a2hz = $&x"
let x = frun[3]
echo "pump_window_flicker_a2 = $&x"
.endc

.end
