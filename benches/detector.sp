Detector bench: up minus dn against phase, reset width, acquisition
* --------------------------------------------------------------------------
* detector.sp      Phase detector gain, reset width and acquisition
* --------------------------------------------------------------------------

.include spice/pfd.sp

* --------------------------------------------------------------------------
* Supply
* --------------------------------------------------------------------------
Vsupply   vdd    0      {vdd}

* --------------------------------------------------------------------------
* Edges, rewritten by the control block
* --------------------------------------------------------------------------
* Both inputs come through a copy of the divider's div driver into 5 fF, so
* the detector sees equal edges and any offset is its own.
Vref      refin  0      pwl(0 {vdd} 1 {vdd})
Vdiv      divin  0      pwl(0 {vdd} 1 {vdd})
Nrefp     ref    refin  vdd  vdd  pmos_lvt nfin=4 l=21n   $ as the divider's div driver
Nrefn     ref    refin  0    0    nmos_lvt nfin=4 l=21n   $ as the divider's div driver
Ndivp     div    divin  vdd  vdd  pmos_lvt nfin=4 l=21n   $ as the divider's div driver
Ndivn     div    divin  0    0    nmos_lvt nfin=4 l=21n   $ as the divider's div driver
Cref      ref    0      5f
Cdiv      div    0      5f

* --------------------------------------------------------------------------
* Detector and the pump switch gates
* --------------------------------------------------------------------------
Xdetector vdd 0 ref div vdd up dn  pfd
Cup       up     0      1f
Cdn       dn     0      1f

.option method=trap

.control
set noaskquit

* --------------------------------------------------------------------------
* Cases. The phase sweep puts one div edge in each reference period at the
* listed offset in ps (positive: div lags, up wins). The acquisition runs
* hold div 10 % fast and 10 % slow for 16 reference periods, starting with
* the phase error on the side that the frequency error then widens.
* Scalars pass between runs as shell variables, since every run opens a new
* plot and hides the vectors of the last one.
* --------------------------------------------------------------------------
set offsets  = ( -1000 -500 -200 -100 -50 -20 -10 -5 -2 0 2 5 10 20 50 100 200 500 1000 )
set edge     = 18p
set tr       = 4n
set t0       = 2n
set failures = 0

* supply level, from a short run
tran 10p 20p uic
let vsup = v(vdd)[0]
let vh   = vsup/2
set vsup = "$&vsup"
set vh   = "$&vh"

* --------------------------------------------------------------------------
* Phase sweep waveforms
* --------------------------------------------------------------------------
let n = 0
foreach x $offsets
  let n = n + 1
end
let npts = 8*n + 2
let wr = vector(npts)
let wd = vector(npts)
let wr[1] = $vsup
let wd[1] = $vsup
let i = 2
let k = 0
foreach x $offsets
  let ta = $t0 + k*$tr
  let tb = ta + $x*1e-12
  let wr[i]     = ta
  let wr[i + 1] = $vsup
  let wr[i + 2] = ta + $edge
  let wr[i + 3] = 0
  let wr[i + 4] = ta + $tr/2
  let wr[i + 5] = 0
  let wr[i + 6] = ta + $tr/2 + $edge
  let wr[i + 7] = $vsup
  let wd[i]     = tb
  let wd[i + 1] = $vsup
  let wd[i + 2] = tb + $edge
  let wd[i + 3] = 0
  let wd[i + 4] = tb + $tr/2
  let wd[i + 5] = 0
  let wd[i + 6] = tb + $tr/2 + $edge
  let wd[i + 7] = $vsup
  let i = i + 8
  let k = k + 1
end
let tstop = $t0 + n*$tr
alter @vref[pwl] = wr
alter @vdiv[pwl] = wd
tran 1p $&tstop uic

* --------------------------------------------------------------------------
* Widths of up and dn in each period
* --------------------------------------------------------------------------
let n = 0
foreach x $offsets
  let n = n + 1
end
let xs = vector(n)
let ys = vector(n)
let fail = 0
let k = 0
foreach x $offsets
  let tw = $t0 + k*$tr - 0.3*$tr
  let wu = -1
  let wn = -1
  meas tran wu trig v(up) val=$vh rise=1 td=$&tw targ v(up) val=$vh fall=1 td=$&tw > /dev/null
  meas tran wn trig v(dn) val=$vh rise=1 td=$&tw targ v(dn) val=$vh fall=1 td=$&tw > /dev/null
  if wu < 0 | wn < 0
    let fail = fail + 1
  end
  let xs[k] = $x
  let ys[k] = 1e12*(wu - wn)
  let y = ys[k]
  echo "phase $x ps   up minus dn $&y ps"
  if $x eq 0
    let reset = 1e12*(wu + wn)/2
    let rmis  = 1e12*(wu - wn)
  end
  if $x eq 2
    let plus2 = y
  end
  if $x eq -2
    let minus2 = y
  end
  let k = k + 1
end
set failures = "$failures + $&fail"

* straight line through all points, and the worst departure from it
let xm    = mean(xs)
let ym    = mean(ys)
let gain  = mean((xs - xm)*(ys - ym))/mean((xs - xm)*(xs - xm))
let icept = ym - gain*xm
let worst = vecmax(abs(ys - gain*xs - icept))
set updn_gain            = "$&gain"
set updn_offset_ps       = "$&icept"
set updn_nonlinearity_ps = "$&worst"
set updn_plus2_ps        = "$&plus2"
set updn_minus2_ps       = "$&minus2"
set reset_ps             = "$&reset"
set reset_mismatch_ps    = "$&rmis"

* --------------------------------------------------------------------------
* Frequency acquisition, div 10 % fast then 10 % slow
* --------------------------------------------------------------------------
set wrong = 0
set nref  = 16
foreach ratio 0.9 1.1
  let nref = $nref
  let npts = 8*nref + 2
  let wr = vector(npts)
  let wd = vector(npts)
  let wr[1] = $vsup
  let wd[1] = $vsup
  let i = 2
  let k = 0
  while k < nref
    let ta = $t0 + k*$tr
    let tb = $t0 + ($ratio - 1)*0.75*$tr + k*$tr*$ratio
    let wr[i]     = ta
    let wr[i + 1] = $vsup
    let wr[i + 2] = ta + $edge
    let wr[i + 3] = 0
    let wr[i + 4] = ta + $tr/2
    let wr[i + 5] = 0
    let wr[i + 6] = ta + $tr/2 + $edge
    let wr[i + 7] = $vsup
    let wd[i]     = tb
    let wd[i + 1] = $vsup
    let wd[i + 2] = tb + $edge
    let wd[i + 3] = 0
    let wd[i + 4] = tb + $tr*$ratio/2
    let wd[i + 5] = 0
    let wd[i + 6] = tb + $tr*$ratio/2 + $edge
    let wd[i + 7] = $vsup
    let i = i + 8
    let k = k + 1
  end
  let tstop = $t0 + (nref - 1)*$tr
  alter @vref[pwl] = wr
  alter @vdiv[pwl] = wd
  tran 2p $&tstop uic

  * up minus dn in each reference period, skipping two at each end
  let nref = $nref
  let fail = 0
  let sum  = 0
  let bad  = 0
  let k = 2
  while k < nref - 2
    let ta = $t0 + k*$tr
    let tb = ta + $tr
    let au = -1
    let an = -1
    meas tran au integ v(up) from=$&ta to=$&tb > /dev/null
    meas tran an integ v(dn) from=$&ta to=$&tb > /dev/null
    if au < 0 | an < 0
      let fail = fail + 1
    end
    let d = 1e12*(au - an)/$vsup
    let sum = sum + d
    if $ratio < 1
      if d > 0
        let bad = bad + 1
      end
    else
      if d < 0
        let bad = bad + 1
      end
    end
    let k = k + 1
  end
  let avg = sum/(nref - 4)
  if $ratio < 1
    set acq_fast_updn_ps = "$&avg"
  else
    set acq_slow_updn_ps = "$&avg"
  end
  set wrong    = "$wrong + $&bad"
  set failures = "$failures + $&fail"
end

let failures = $failures
if failures > 0
  echo "error: $&failures measurements failed"
  quit 1
end
let wrong = $wrong

echo "reset_ps = $reset_ps"
echo "reset_mismatch_ps = $reset_mismatch_ps"
echo "updn_gain = $updn_gain"
echo "updn_offset_ps = $updn_offset_ps"
echo "updn_nonlinearity_ps = $updn_nonlinearity_ps"
echo "updn_plus2_ps = $updn_plus2_ps"
echo "updn_minus2_ps = $updn_minus2_ps"
echo "acq_fast_updn_ps = $acq_fast_updn_ps"
echo "acq_slow_updn_ps = $acq_slow_updn_ps"
echo "acq_wrong_cycles = $&wrong"
.endc
.end
