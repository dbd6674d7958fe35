Sensor follower gate from power-up through preset and lock
* --------------------------------------------------------------------------
* sensor_hold.sp   Follower gate against its bias at hold release
* --------------------------------------------------------------------------

.include spice/bias.sp
.include spice/lf.sp
.include spice/sensor.sp

.option method=trap

* --------------------------------------------------------------------------
* Timing
* --------------------------------------------------------------------------
* The supply and reference ramp up in 100 ns with hold asserted, as the
* logic holds it through reset. The bias ladder settles with a time constant
* near 0.45 us. The preset then drives the filter from 0 V to the window's
* middle, the loop pulls it to the locked value, and hold falls at LOCK.
* Each phase lasts over six time constants of the filter and its drive, so
* vctrl and v1 have settled when hold falls.

.param tramp   = 100n
.param tpreset = 4u
.param tloop   = 4.6u
.param trel    = 5.2u
.param vmid    = 0.325
.param vlock   = 0.23
.param rdrive  = 2k
.param edge    = 18p

* --------------------------------------------------------------------------
* Supply, reference and blocks
* --------------------------------------------------------------------------

Vdd   vdd   0     PWL(0 0 {tramp} {vdd})
Iref  vdd   iref  PWL(0 0 {tramp} 20u)
Xbias vdd 0 iref icp ioff idac isen bias
Xlf   vctrl v1 0 lf

* Pump and offset sink draw nothing while the detector is disabled
Ricp  icp   0     10k
Rioff ioff  0     10k
Ridac idac  0     10k

* Preset and loop, as one source behind the drive's resistance
Vdrv  drive 0     PWL(0 0 {tpreset} 0 {tpreset+1n} {vmid} {tloop} {vmid}
+                       {tloop+1n} {vlock})
Rdrv  drive vctrl {rdrive}

* Sensor clocks idle and high, through 1 kOhm. A comparator left to
* evaluate with equal inputs resolves at random and stops the time step.
Vsmp  smps  0     PWL(0 0 {tramp} {vdd})
Rsmp  smps  smp   1k
Vchp  chops 0     PWL(0 0 {tramp} {vdd})
Rchp  chops chop  1k

* Hold follows the supply up and falls at LOCK
Vhld  holds 0     PWL(0 0 {tramp} {vdd} {trel} {vdd} {trel+edge} 0)
Rhld  holds hold  1k

* The second sensor is never held, for comparison. It draws its own
* 5 uA from a copy of the bias.
Xsen  vdd 0 vctrl v1 chop smp isen hold bit sensor
Cbit  bit   0     1f
Xbia2 vdd 0 iref2 icp2 ioff2 idac2 isen2 bias
Iref2 vdd   iref2 PWL(0 0 {tramp} 20u)
Ricp2 icp2  0     10k
Rofs2 ioff2 0     10k
Rida2 idac2 0     10k
Xfre  vdd 0 vctrl v1 chop smp isen2 0 bit2 sensor
Cbit2 bit2  0     1f

* Release time for the measurements
Vrel  reln  0     {trel}

* --------------------------------------------------------------------------
* Run and measurements
* --------------------------------------------------------------------------
* The gate's bias point is vcasn, which the 1 GOhm resistor reaches only
* after 0.16 ms. The release step is taken 40 ns after hold falls, when the
* pass gate's charge has settled and vctrl is still.

.control
tran 20p 5.25u 0 2n
let trel = v(reln)[0]

let offset_held   = -99
let offset_start  = -99
let offset_free   = -99
let gate_before   = -99
let gate_after    = -99
let bias_after    = -99
let vq_before     = -99
let vq_after      = -99
let bias_point    = -99
let hold_low      = -99
let q = (16.5*v(v1)+1.1*v(vctrl))/17.6
let gate_error = v(xsen.sense)-v(xsen.vcasn)
let free_error = v(xfre.sense)-v(xfre.vcasn)
let tb = trel - 1e-9
let ta = trel + 40e-9
meas tran offset_held  find gate_error     at=$&tb
meas tran offset_start find gate_error     at=$&ta
meas tran offset_free  find free_error     at=$&tb
meas tran gate_before  find v(xsen.sense)  at=$&tb
meas tran gate_after   find v(xsen.sense)  at=$&ta
meas tran vq_before    find q              at=$&tb
meas tran vq_after     find q              at=$&ta
meas tran bias_point   find v(xsen.vcasn)  at=$&tb
meas tran hold_low     find v(hold)        at=$&ta

let bad = 0
foreach name offset_held offset_start offset_free gate_before gate_after vq_before vq_after bias_point hold_low
  if $name = -99
    echo "failed measure $name"
    let bad = bad + 1
  end
end
if bad > 0
  quit 1
end

* The release step leaves out what the filter moved in the meantime
let gate_bias_v           = bias_point
let vq_at_release_v       = vq_before
let gate_offset_held_mv   = 1e3*offset_held
let release_step_mv       = 1e3*((gate_after-gate_before)-(vq_after-vq_before))
let gate_offset_start_mv  = 1e3*offset_start
let gate_offset_unheld_mv = 1e3*offset_free
let hold_low_v            = hold_low
echo "gate_bias_v = $&gate_bias_v"
echo "vq_at_release_v = $&vq_at_release_v"
echo "gate_offset_held_mv = $&gate_offset_held_mv"
echo "release_step_mv = $&release_step_mv"
echo "gate_offset_start_mv = $&gate_offset_start_mv"
echo "gate_offset_unheld_mv = $&gate_offset_unheld_mv"
echo "hold_low_v = $&hold_low_v"
.endc

.end
