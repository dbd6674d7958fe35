Ring fit: lag of the frequency behind a control voltage step
* --------------------------------------------------------------------------
* fit_ringstep.sp  Tuning input lag of the ring for the loop model
* --------------------------------------------------------------------------

.option method=trap

* Band 8 steps from 0.315 to 0.335 V at 3.6 ns, once the start has settled,
* through 10 Ohm so that the step itself is far faster than the lag it
* measures.
.param band  = 8
.param vfrom = 0.315
.param vto   = 0.335
.param tstep = 3.6n
.param cdiv  = 2f
.include fit.inc

.csparam vsup  = {vdd}
.csparam tstep = {tstep}
.csparam vfrom = {vfrom}
.csparam vto   = {vto}

* --------------------------------------------------------------------------
* Supply, control voltage and band bits through 1 kOhm
* --------------------------------------------------------------------------

Vsupply   vdd    0      {vdd}
Vctrl     vset   0      pwl(0 {vfrom} {tstep} {vfrom} {tstep+10p} {vto})
Rctrl     vset   vctrl  10

Vband0    bset0  0      {vdd*(band - 2*floor(band/2))}
Vkick     bset0  bkick  pwl(0 0 2p 0.35 8p 0)
Vband1    bset1  0      {vdd*(floor(band/2) - 2*floor(band/4))}
Vband2    bset2  0      {vdd*(floor(band/4) - 2*floor(band/8))}
Vband3    bset3  0      {vdd*(floor(band/8) - 2*floor(band/16))}
Rband0    bkick  band0  1k
Rband1    bset1  band1  1k
Rband2    bset2  band2  1k
Rband3    bset3  band3  1k

* --------------------------------------------------------------------------
* Oscillator, divider load and buffer into the 20 fF CLKOUT load
* --------------------------------------------------------------------------

Xvco      vdd 0 vctrl band0 band1 band2 band3 out  vco
Cdivider  out    0      {cdiv}
Xbuf      vdd 0 out clkout  buf
Cclkout   clkout 0      20f

.control
set noaskquit
let half = vsup/2

tran 3p 7.6n 0 3p

* --------------------------------------------------------------------------
* Frequency of every cycle from 2.6 ns
* --------------------------------------------------------------------------

* The edge count comes from the first period, so that no measure runs past
* the end of the run.
let ta = -1
let tb = -1
meas tran ta when v(clkout)=$&half rise=1 td=2.6n > /dev/null
meas tran tb when v(clkout)=$&half rise=2 td=2.6n > /dev/null
if ta < 0 | tb <= ta
  echo "error: the ring does not run"
  quit 1
end
let count = floor((7.4n - ta)/(tb - ta))
let edges = vector(count)
let k = 0
while k < count
  let n = k + 1
  let t = -1
  meas tran t when v(clkout)=$&half rise=$&n td=2.6n > /dev/null
  if t < 0
    echo "error: CLKOUT edge $&n is missing"
    quit 1
  end
  let edges[k] = t
  let k = k + 1
end

* --------------------------------------------------------------------------
* Lag by area
* --------------------------------------------------------------------------
* Each cycle's frequency stands at its midpoint. The lag is the area between
* the settled frequency and the response after the step, over the step in
* frequency: exactly the time constant of a single pole.

let f0sum = 0
let f0n   = 0
let f1sum = 0
let f1n   = 0
let k = 0
while k < count - 1
  let mid = (edges[k] + edges[k + 1])/2
  let f = 1/(edges[k + 1] - edges[k])
  if edges[k + 1] < tstep
    let f0sum = f0sum + f
    let f0n   = f0n + 1
  end
  if mid > tstep + 2.4n
    let f1sum = f1sum + f
    let f1n   = f1n + 1
  end
  let k = k + 1
end
if f0n < 3 | f1n < 3
  echo "error: too few cycles before the step or after it settled"
  quit 1
end
let f0 = f0sum/f0n
let f1 = f1sum/f1n

let area  = 0
let tlast = tstep
let glast = f1 - f0
let k = 0
while k < count - 1
  let mid = (edges[k] + edges[k + 1])/2
  if mid > tstep
    let g = f1 - 1/(edges[k + 1] - edges[k])
    let area  = area + (glast + g)/2*(mid - tlast)
    let tlast = mid
    let glast = g
  end
  let k = k + 1
end
let pole = area/(f1 - f0)
let gain = (f1 - f0)/(vto - vfrom)
echo "vco_pole_s = $&pole"
echo "vco_step_gain_hz_per_v = $&gain"
.endc

.end
