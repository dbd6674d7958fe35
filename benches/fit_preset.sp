Preset fit: level, time constant and release steps of the filter preset
* --------------------------------------------------------------------------
* fit_preset.sp    Preset keys for the loop model
* --------------------------------------------------------------------------

.options method=trap abstol=1e-13 chgtol=1e-18 xtrtol=7

.param tref  = 4n
.param tvco  = {tref/23}
.param edge  = 18p
.param ton   = 10n
.param toff  = {ton+250*tref}
.param tstop = {toff+4n}
.param twin  = {toff-10*tref-1.6n}
.param vstart = 0.2
.include fit.inc

.csparam tref  = {tref}
.csparam edge  = {edge}
.csparam ton   = {ton}
.csparam toff  = {toff}
.csparam tstop = {tstop}

* --------------------------------------------------------------------------
* Supply, reference and loads, as in benches/preset.sp
* --------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Iref  vdd   iref  20u
Xbias vdd 0 iref icp ioff idac isen bias

Rup   up    0     1k
Rdn   dn    0     1k
Xcp   vdd 0 up dn wsink icp ioff vctrl cp

Rhi   vdd   hi    1k
Rlo   lo    0     1k
Xdac  vdd 0 wsink
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi idac vctrl dac

Xlf   vctrl v1 0 lf

Xsen  vdd 0 vctrl v1 lo hi isen hi bit sensor
.ic v(bit)=0

Nvi   vdd   vctrl vsrc  0    nmos_slvt nfin=8 l=42n
Rvi   vsrc  0     {40.4k*rscale}

.ic v(vctrl)={vstart} v(v1)={vstart}

* --------------------------------------------------------------------------
* Preset and window
* --------------------------------------------------------------------------

Vpre  pres  0     PWL(0 0 {ton} 0 {ton+edge} {vdd} {toff} {vdd} {toff+edge} 0)
Rpre  pres  pre   1k
Vwin  wins  0     PULSE(0 {vdd} {twin} {edge} {edge} {4*tvco-edge} {tref})
Rwin  wins  win   1k

Xpre  vdd 0 iref pre win wsink vctrl v1 preset

.control
set noaskquit
tran 5p $&tstop 0 100p
let tend = time[length(time) - 1]
if tend lt tstop - 1p
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* --------------------------------------------------------------------------
* Time constant from three points of v1
* --------------------------------------------------------------------------
* Equal spacing gives the time constant without the final level, and the
* first point lies past the filter's own R C2 settling.

let tpre = ton + edge/2
let trel = toff + edge/2
let t1   = tpre + 30n
let t2   = t1 + 40n
let t3   = t2 + 40n
let tb   = trel - 0.1n
let ta   = trel + 2.2n
let tlate = toff - 20n

let y1      = -99
let y2      = -99
let y3      = -99
let level   = -99
let vc_b    = -99
let vc_a    = -99
let v1_b    = -99
let v1_a    = -99
meas tran y1    find v(v1)    at=$&t1
meas tran y2    find v(v1)    at=$&t2
meas tran y3    find v(v1)    at=$&t3
meas tran level avg  v(vctrl) from=$&tlate to=$&toff
meas tran vc_b  find v(vctrl) at=$&tb
meas tran vc_a  find v(vctrl) at=$&ta
meas tran v1_b  find v(v1)    at=$&tb
meas tran v1_a  find v(v1)    at=$&ta
foreach name y1 y2 y3 level vc_b vc_a v1_b v1_a
  if $name = -99
    echo "error: failed measure $name"
    quit 1
  end
end

* A ratio of 1.05 or less is a time constant above 820 ns, which no longer
* settles within the preset, or no exponential at all
let ratio = (y1 - y2) / (y2 - y3)
if ratio le 1.05
  echo "error: v1 does not settle within the preset ($&y1, $&y2, $&y3 V)"
  quit 1
end
let tau = 40n / ln(ratio)

let release_vctrl = vc_a - vc_b
let release_v1    = v1_a - v1_b
echo "preset_level_v = $&level"
echo "preset_tau_s = $&tau"
echo "preset_release_vctrl_v = $&release_vctrl"
echo "preset_release_v1_v = $&release_v1"
quit 0
.endc

.end
