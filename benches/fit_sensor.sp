Sensor gain, offsets, feedback and noise for the loop model
* --------------------------------------------------------------------------
* fit_sensor.sp    Sensor keys of the loop model at one corner
* --------------------------------------------------------------------------

.param tvco             = 174p
.param vlevel           = 0.325
.param edge             = 18p
.param sensor_noise_run = 1
.param vrest            = 0.378
.param ustart           = 0
.include fit.inc

.option method=trap

* --------------------------------------------------------------------------
* Sequence
* --------------------------------------------------------------------------
* Divider edge k is at 1.5 ns + 4 ns k. chop changes at the edge and holds
* through the sample, smp rises 8 VCO periods later for 4, and v1 and vctrl
* step 150 ps after the edge, where the pump moves them. Cycles 0 and 1
* settle, cycles 2 to 19 keep v1 and vctrl still for the offsets and the
* feedback, and cycles 20 to 35 step them independently for the gains. The
* quiet chop pattern holds for runs of one to three samples, so that an
* offset that follows the chop is told from one that comes with each
* turn-over.
*
* The time step is 5 ps at most. At 10 ps the offsets moved by 20 uV.

* --------------------------------------------------------------------------
* Supply, bias and sensor
* --------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Iref  vdd   iref  20u
Xbias vdd 0 iref icp ioff idac isen bias
Ricp  icp   vdd   10k
Ridac idac  vdd   10k
Rioff ioff  0     10k

Xsen  vdd 0 vctrl v1 chop smp isen hold bit sensor
Cbit  bit   0     1f
Vhold holds 0     0
Rhold holds hold  1k

* The latch starts resolved, because a comparator that starts balanced
* decides at random and stops the time step.
.ic v(xsen.cmpp)=0 v(xsen.cmpn)={vdd} v(bit)={vdd} v(xsen.bitb)=0
+ v(xsen.inta)={vrest+ustart/2} v(xsen.intb)={vrest-ustart/2}
+ v(xsen.vg)={vrest} v(xsen.vo)={vrest} v(xsen.plate)={vrest}

* --------------------------------------------------------------------------
* Filter nodes, chop and smp
* --------------------------------------------------------------------------
* Both filter nodes take ac 1 together, so the ac run gives the gain from
* vq to the sampled voltage.

Vv1   v1b   0     dc {vlevel} ac 1
Vv1s  v1    v1b   PWL(
+  0.00n 0  81.65n 0  81.75n 2m  85.65n 2m  85.75n -2m  93.65n -2m
+  93.75n -1m  97.65n -1m  97.75n -2m  101.65n -2m  101.75n 2m  105.65n 2m
+  105.75n -2m  109.65n -2m  109.75n -1m  113.65n -1m  113.75n -2m
+  117.65n -2m  117.75n -1m  121.65n -1m  121.75n 1m  125.65n 1m  125.75n 2m
+  129.65n 2m  129.75n -1m  133.65n -1m  133.75n -2m  137.65n -2m
+  137.75n 1m  141.65n 1m  141.75n -1m)
Vvc   vcb   0     dc {vlevel} ac 1
Vvcs  vctrl vcb   PWL(
+  0.00n 0  81.65n 0  81.75n -20m  85.65n -20m  85.75n -10m  89.65n -10m
+  89.75n 10m  93.65n 10m  93.75n -20m  105.65n -20m  105.75n -10m
+  109.65n -10m  109.75n 20m  117.65n 20m  117.75n 10m  121.65n 10m
+  121.75n 20m  129.65n 20m  129.75n 10m  137.65n 10m  137.75n -10m)

Vchp  chops 0     PWL(
+  0.00n {vdd}  21.49n {vdd}  21.51n 0  33.49n 0  33.51n {vdd}  37.49n {vdd}
+  37.51n 0  41.49n 0  41.51n {vdd}  49.49n {vdd}  49.51n 0  57.49n 0
+  57.51n {vdd}  61.49n {vdd}  61.51n 0  69.49n 0  69.51n {vdd}
+  77.49n {vdd}  77.51n 0  85.49n 0  85.51n {vdd}  89.49n {vdd}  89.51n 0
+  93.49n 0  93.51n {vdd}  105.49n {vdd}  105.51n 0  109.49n 0
+  109.51n {vdd}  125.49n {vdd}  125.51n 0  133.49n 0  133.51n {vdd})
Rchp  chops chop  1k

* Vsmh lifts smp for the noise run, whose operating point is the sample
Vsmp  smpa  0     PULSE(0 {vdd} {1.5n+8*tvco-edge/2} {edge} {edge} {4*tvco-edge} 4n)
Vsmh  smps  smpa  0
Rsmp  smps  smp   1k

* Values for the control section
Vtv   tvn   0     {tvco}
Vnr   nrn   0     {sensor_noise_run}
Btk   tkn   0     V = temper

* --------------------------------------------------------------------------
* Run and fit
* --------------------------------------------------------------------------
* u is the voltage of the integrating capacitor (plate A less plate B) just
* before the next turn-over, s the chop at the sample (+1 while high) and d
* the decision that drives the next feedback (+1 when bit is set). The
* change of u over cycle k is fitted in two passes by least squares:
*
*   quiet   du = oa s[k] + ob + ot (s[k]-s[k-1])/2 + of |s[k]-s[k-1]|/2
*                - fb d[k-1]
*   steps   du - quiet terms = g1 s[k] dv1[k] + gc s[k] dvctrl[k]
*                + sum over j = 1, 2 of s[k] (h1j dv1[k-j] + hcj dvctrl[k-j])
*
* The h terms carry the charge that the integrator has not taken in by the
* end of one sample and takes in at later ones, under their chop. ot sums
* to a bounded amount whatever the chop does, so it is left out of the
* keys. of is the charge lost at a turn-over, which grows with u and so
* with the comparator's offset. It is counted in the offset after the flip
* at one turn-over in two samples, as the modulator gives at F = 1/64.
* Every key is divided by g1 + gc, the step of u for 1 V on vq, so the two
* gains add to one.

.control

* Rest point of the integrator
op
let rest = v(xsen.vg)
set rest = "$&rest"
set supply = "$&v(vdd)"
alterparam vrest = $rest

* Start of u at the comparator's threshold
* The threshold is found by halving from 64 mV either side, on the first
* decision of short runs. Mismatch moves it by tens of millivolts, and a
* run that starts far from it spends its quiet cycles on one decision.
set low = -0.064
set high = 0.064
repeat 7
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam ustart = $middle
  reset
  tran 2p 5.2n 0 5p
  let decision = v(bit)[length(v(bit))-1]
  if decision gt $supply/2
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy $curplot
end
let middle = ($low + $high)/2
set middle = "$&middle"
alterparam ustart = $middle
reset

tran 2p 145.5n 0 5p

let tv      = v(tvn)[0]
let vd      = v(vdd)[0]
let noise   = v(nrn)[0]
let kelvin  = v(tkn)[0] + 273.15
let cycles  = 36
let quiet   = 2
let stepped = 20
let uab     = v(xsen.inta) - v(xsen.intb)

* Samples
let u   = vector(cycles)*0
let d   = vector(cycles)*0
let s   = vector(cycles)*0
let x1  = vector(cycles)*0
let xc  = vector(cycles)*0
let bad = 0
let k   = 0
while k lt cycles
  let te = 1.5e-9 + k*4e-9
  let ts = te + 8*tv
  let tu = te + 3.7e-9
  let mu = -99
  let mb = -99
  let mc = -99
  let m1 = -99
  let mv = -99
  meas tran mu find uab at=$&tu
  meas tran mb find v(bit) at=$&tu
  meas tran mc find v(chop) at=$&ts
  meas tran m1 find v(v1) at=$&ts
  meas tran mv find v(vctrl) at=$&ts
  if mu eq -99 or mb eq -99 or mc eq -99 or m1 eq -99 or mv eq -99
    let bad = bad + 1
  end
  let u[k]  = mu
  let d[k]  = 2*(mb gt vd/2) - 1
  let s[k]  = 2*(mc gt vd/2) - 1
  let x1[k] = m1
  let xc[k] = mv
  let k = k + 1
end
if bad gt 0
  echo "Error: $&bad cycles of the sensor fit have a failed measure"
  quit 1
end

* Two passes of normal equations, by Gauss-Jordan elimination
let fit = vector(11)*0
let residual = vector(2)*0
let pass = 0
while pass lt 2
  let n = 5
  let k = quiet
  let kend = stepped
  let offset = 0
  if pass eq 1
    let n = 6
    let k = stepped
    let kend = cycles
    let offset = 5
  end
  let width = n + 1
  let a = vector(n*width)*0
  let r = vector(n)*0
  let first = k
  while k lt kend
    let du = u[k] - u[k-1]
    if pass eq 0
      let r[0] = s[k]
      let r[1] = 1
      let r[2] = (s[k] - s[k-1])/2
      let r[3] = -d[k-1]
      let r[4] = abs(s[k] - s[k-1])/2
    else
      let du = du - fit[0]*s[k] - fit[1] - fit[2]*(s[k]-s[k-1])/2 + fit[3]*d[k-1]
      let du = du - fit[4]*abs(s[k]-s[k-1])/2
      let r[0] = s[k]*(x1[k] - x1[k-1])
      let r[1] = s[k]*(xc[k] - xc[k-1])
      let r[2] = s[k]*(x1[k-1] - x1[k-2])
      let r[3] = s[k]*(xc[k-1] - xc[k-2])
      let r[4] = s[k]*(x1[k-2] - x1[k-3])
      let r[5] = s[k]*(xc[k-2] - xc[k-3])
    end
    let i = 0
    while i lt n
      let j = 0
      while j lt n
        let a[width*i+j] = a[width*i+j] + r[i]*r[j]
        let j = j + 1
      end
      let a[width*i+n] = a[width*i+n] + r[i]*du
      let i = i + 1
    end
    let k = k + 1
  end

  let trace = 0
  let i = 0
  while i lt n
    let trace = trace + abs(a[width*i+i])
    let i = i + 1
  end
  let i = 0
  while i lt n
    let pivot = a[width*i+i]
    if abs(pivot) le 1e-9*trace
      echo "Error: the sensor fit is singular in pass $&pass"
      quit 1
    end
    let j = 0
    while j lt width
      let a[width*i+j] = a[width*i+j]/pivot
      let j = j + 1
    end
    let m = 0
    while m lt n
      if m ne i
        let factor = a[width*m+i]
        let j = 0
        while j lt width
          let a[width*m+j] = a[width*m+j] - factor*a[width*i+j]
          let j = j + 1
        end
      end
      let m = m + 1
    end
    let i = i + 1
  end
  let i = 0
  while i lt n
    let fit[offset+i] = a[width*i+n]
    let i = i + 1
  end

* Residual of the pass
  let k = first
  let square = 0
  while k lt kend
    let du = u[k] - u[k-1] - fit[0]*s[k] - fit[1] - fit[2]*(s[k]-s[k-1])/2 + fit[3]*d[k-1]
    let du = du - fit[4]*abs(s[k]-s[k-1])/2
    if pass eq 1
      let du = du - fit[5]*s[k]*(x1[k]-x1[k-1]) - fit[6]*s[k]*(xc[k]-xc[k-1])
      let du = du - fit[7]*s[k]*(x1[k-1]-x1[k-2]) - fit[8]*s[k]*(xc[k-1]-xc[k-2])
      let du = du - fit[9]*s[k]*(x1[k-2]-x1[k-3]) - fit[10]*s[k]*(xc[k-2]-xc[k-3])
    end
    let square = square + du*du
    let k = k + 1
  end
  let residual[pass] = sqrt(square/(kend - first))
  let pass = pass + 1
end

let scale = abs(fit[5] + fit[6])
if scale lt 1e-3
  echo "Error: the sensor has no gain from vq to its integrator"
  quit 1
end
if fit[3] le 0
  echo "Error: the sensor feedback does not oppose its decision"
  quit 1
end

let sensor_gain_v1        = fit[5]/scale
let sensor_gain_vctrl     = fit[6]/scale
let sensor_feedback_v     = fit[3]/scale
let sensor_offset_ahead_v = fit[0]/scale
let sensor_offset_after_v = (fit[1] + fit[4]/2)/scale
let sensor_offset_flip_v  = fit[4]/scale
let sensor_turnover_v     = fit[2]/scale
let sensor_delayed_v1     = (fit[7] + fit[9])/scale
let sensor_delayed_vctrl  = (fit[8] + fit[10])/scale
let sensor_residual_quiet_v = residual[0]/scale
let sensor_residual_steps_v = residual[1]/scale
let sensor_integrator_gain  = fit[5] + fit[6]

echo "sensor_gain_v1 = $&sensor_gain_v1"
echo "sensor_gain_vctrl = $&sensor_gain_vctrl"
echo "sensor_feedback_v = $&sensor_feedback_v"
echo "sensor_offset_ahead_v = $&sensor_offset_ahead_v"
echo "sensor_offset_after_v = $&sensor_offset_after_v"
echo "sensor_offset_flip_v = $&sensor_offset_flip_v"
echo "sensor_turnover_v = $&sensor_turnover_v"
echo "sensor_delayed_v1 = $&sensor_delayed_v1"
echo "sensor_delayed_vctrl = $&sensor_delayed_vctrl"
echo "sensor_residual_quiet_v = $&sensor_residual_quiet_v"
echo "sensor_residual_steps_v = $&sensor_residual_steps_v"
echo "sensor_integrator_gain = $&sensor_integrator_gain"

* Values the noise run needs after the transient plot is left
set kelvin = "$&kelvin"
set noise_run = "$&noise"

* --------------------------------------------------------------------------
* Noise of a sample
* --------------------------------------------------------------------------
* With smp held high the plate sits on the virtual ground, and .noise of
* the plate against the follower output holds the sampling switch's kT/C,
* the follower and the integrator amplifier. The charge carried into the
* integrator is the difference of two such samples 4 ns apart, so the
* density is weighted by 2 (1 - cos(2 pi f 4 ns)), which passes white noise
* twice and cancels slow noise. The model draws this rms afresh for every
* sample and so drops the correlation of neighbouring samples, which is
* exact where the chop turns over in one sample of two (F = 1/64).
* The feedback branch adds kT/C of its own node at every reset. Both are
* referred to vq by the ac gain at 1 MHz. The sweep takes 200 points a
* decade, because the weight turns over every 250 MHz and a coarser sweep
* read 2.6 % low on a sensor of known noise.

if $noise_run gt 0
  alter vsmh dc = $supply
  ac lin 1 1e6 1e6
  let transfer = mag(v(xsen.plate) - v(xsen.follow))
  set gain_ac = "$&transfer"
  noise v(xsen.plate,xsen.follow) vv1 dec 200 10 1e12
  setplot previous
  let weight  = 2*(1 - cos(2*pi*frequency*4e-9))
  let sampled = integ(onoise_spectrum^2*weight)
  let samples = length(sampled)
  let csample = @c.xsen.csmp[capacitance]
  let cnode   = @c.xsen.cfap[capacitance] + @c.xsen.cfan[capacitance] + @c.xsen.cw21[capacitance]
  let reset   = 1.380649e-23*$kelvin*cnode/(csample*csample)
  let sensor_noise_v = sqrt(sampled[samples-1] + reset)/$gain_ac
  let sensor_noise_reset_v = sqrt(reset)/$gain_ac
  echo "sensor_noise_v = $&sensor_noise_v"
  echo "sensor_noise_reset_v = $&sensor_noise_reset_v"
end

.endc

.end
