Preset of the loop filter: level, settling, release and supply current
* --------------------------------------------------------------------------
* preset.sp        Preset block on the filter, pump, DAC and sensor
* --------------------------------------------------------------------------

.include spice/bias.sp
.include spice/cp.sp
.include spice/dac.sp
.include spice/lf.sp
.include spice/sensor.sp
.include spice/preset.sp

.options method=trap abstol=1e-13 chgtol=1e-18 xtrtol=7

* --------------------------------------------------------------------------
* Timing
* --------------------------------------------------------------------------
* pre is asserted at ton and released at toff, 250 reference cycles later,
* in the gap between two windows. The divider's window, with the width of
* N = 23, starts 40 cycles ahead of the release, which is long enough to
* show any charge the sinks would draw through the gate and saves the
* simulator 210 cycles of edges.

.param tref  = 4n
.param tvco  = {tref/23}
.param edge  = 18p
.param ton   = 10n
.param toff  = {ton+250*tref}
.param tstop = {toff+26n}
.param twin  = {toff-40*tref-1.6n}

* Start of the filter
.param vstart = 0.2

* --------------------------------------------------------------------------
* Supply, reference and loads
* --------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Vipr  vdd   vddp  0
Iref  vdd   iref  20u
Xbias vdd 0 iref icp ioff idac isen bias

* Pump with the detector disabled
Rup   up    0     1k
Rdn   dn    0     1k
Xcp   vdd 0 up dn wsink icp ioff vctrl cp

* DAC at mid-scale word and gain code
Rhi   vdd   hi    1k
Rlo   lo    0     1k
Xdac  vdd 0 wsink
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi idac vctrl dac

Xlf   vctrl v1 0 lf

* Sensor held, as it is until lock. smp stays high, which keeps the
* comparator in precharge, and the output latch starts reset, because a
* latch left balanced by the operating point flips within a long time step
* and stops the simulator.
Xsen  vdd 0 vctrl v1 lo hi isen hi bit sensor
.ic v(bit)=0

* Copy of the ring's V-to-I input device
Nvi   vdd   vctrl vsrc  0    nmos_slvt nfin=8 l=42n
Rvi   vsrc  0     {40.4k*rscale}

.ic v(vctrl)={vstart} v(v1)={vstart}

* --------------------------------------------------------------------------
* Preset and its drives, 18 ps edges through 1 kOhm
* --------------------------------------------------------------------------

Vpre  pres  0     PWL(0 0 {ton} 0 {ton+edge} {vdd} {toff} {vdd} {toff+edge} 0)
Rpre  pres  pre   1k
Vwin  wins  0     PULSE(0 {vdd} {twin} {edge} {edge} {4*tvco-edge} {tref})
Rwin  wins  win   1k

Xpre  vddp 0 iref pre win wsink vctrl v1 preset

.csparam vsupply = {vdd}
.csparam tref  = {tref}
.csparam tvco  = {tvco}
.csparam edge  = {edge}
.csparam ton   = {ton}
.csparam toff  = {toff}
.csparam tstop = {tstop}
.csparam twin  = {twin}

.control
set noaskquit
let starts      = 3
* The ripple's peaks stay inside 0.20 to 0.45 V for a mean vctrl of about
* 0.215 to 0.408 V, whose middle is the level's target.
let middle      = 0.311
let level_worst = 0
let error_worst = 0
let settle      = 0
let release     = 0
let idd_on      = 0
let idd_off     = 0

* --------------------------------------------------------------------------
* Starts at 0, 0.2 and 0.45 V
* --------------------------------------------------------------------------

let run = 0
while run < starts
  if run = 0
    alterparam vstart = 0
  end
  if run = 1
    alterparam vstart = 0.2
  end
  if run = 2
    alterparam vstart = 0.45
  end
* Steps longer than 100 ps stop the simulator at the first window edge
* after the quiet stretch
  reset
  tran 5p $&tstop 0 100p
  let tend = time[length(time) - 1]
  if tend lt tstop - 1p
    echo "error: the transient stopped at $&tend s"
    quit 1
  end

  let tpre  = ton + edge/2
  let trel  = toff + edge/2
  let tlate = toff - 20n
  let tb    = trel - 0.1n
  let ta    = trel + 2.2n
  let toff0 = toff + 4n
  let toff1 = toff0 + 5*tref

  let level_c = -99
  let level_1 = -99
  let vc_b    = -99
  let vc_a    = -99
  let v1_b    = -99
  let v1_a    = -99
  let ion     = -99
  let ioff    = -99
  meas tran level_c avg v(vctrl)  from=$&tlate to=$&toff
  meas tran level_1 avg v(v1)     from=$&tlate to=$&toff
  meas tran vc_b    find v(vctrl) at=$&tb
  meas tran vc_a    find v(vctrl) at=$&ta
  meas tran v1_b    find v(v1)    at=$&tb
  meas tran v1_a    find v(v1)    at=$&ta
  meas tran ion     avg i(vipr)   from=$&tlate to=$&toff
  meas tran ioff    avg i(vipr)   from=$&toff0 to=$&toff1

  let bad = 0
  foreach name level_c level_1 vc_b vc_a v1_b v1_a ion ioff
    if $name = -99
      echo "error: failed measure $name"
      let bad = bad + 1
    end
  end
  if bad > 0
    quit 1
  end

* Settled once both nodes stay within 5 mV of their own level
  let held    = (time ge tpre) * (time le trel)
  let outside = (abs(v(vctrl) - level_c) gt 5m) + (abs(v(v1) - level_1) gt 5m)
  let last    = vecmax((outside gt 0) * held * time)
  if last le tpre
    echo "error: the filter was already within 5 mV when pre rose"
    quit 1
  end
  let settle_run = last - tpre

  let error_run = abs(level_c - middle)
  if abs(level_1 - middle) gt error_run
    let error_run = abs(level_1 - middle)
  end
  let release_run = abs(vc_a - vc_b)
  if abs(v1_a - v1_b) gt release_run
    let release_run = abs(v1_a - v1_b)
  end
  echo "start $&run: level $&level_c V (vctrl) $&level_1 V (v1), settled in $&settle_run s, release $&release_run V"

  if error_run ge error_worst
    let error_worst = error_run
    let level_worst = level_c
    if abs(level_1 - middle) gt abs(level_c - middle)
      let level_worst = level_1
    end
  end
  if settle_run gt settle
    let settle = settle_run
  end
  if release_run gt release
    let release = release_run
  end
  if ion gt idd_on
    let idd_on = ion
  end
  if ioff gt idd_off
    let idd_off = ioff
  end
  let run = run + 1
end

* --------------------------------------------------------------------------
* Sink window after release
* --------------------------------------------------------------------------
* The gate delays both window edges alike, so the sinks keep their width.

let vmid    = vsupply/2
let tw_from = toff + 2*tref
let tw_to   = tw_from + tref
let win_up  = -99
let win_dn  = -99
let snk_up  = -99
let snk_dn  = -99
meas tran win_up when v(win)=$&vmid   rise=1 from=$&tw_from to=$&tw_to
meas tran win_dn when v(win)=$&vmid   fall=1 from=$&tw_from to=$&tw_to
meas tran snk_up when v(wsink)=$&vmid rise=1 from=$&tw_from to=$&tw_to
meas tran snk_dn when v(wsink)=$&vmid fall=1 from=$&tw_from to=$&tw_to
foreach name win_up win_dn snk_up snk_dn
  if $name = -99
    echo "error: failed measure $name"
    quit 1
  end
end

let level_mv       = level_worst * 1000
let level_error_mv = error_worst * 1000
let settle_ns      = settle * 1e9
let release_mv     = release * 1000
let idd_on_ua      = idd_on * 1e6
let idd_off_ua     = idd_off * 1e6
let win_delay_ps   = (snk_up - win_up) * 1e12
let win_width_ps   = ((snk_dn - snk_up) - (win_dn - win_up)) * 1e12
echo "level_mv = $&level_mv"
echo "level_error_mv = $&level_error_mv"
echo "settle_ns = $&settle_ns"
echo "release_mv = $&release_mv"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "win_delay_ps = $&win_delay_ps"
echo "win_width_ps = $&win_width_ps"
quit 0
.endc

.end
