Ring bench: band end points, overlap, gain and power of the oscillator
* --------------------------------------------------------------------------
* ring.sp          Band end points, overlap, gain and power
* --------------------------------------------------------------------------

.include spice/vco.sp
.include spice/buf.sp

* --------------------------------------------------------------------------
* Supply
* --------------------------------------------------------------------------
Vsupply   vdd    0      {vdd}

* --------------------------------------------------------------------------
* Control voltage through the filter resistor, loaded by C2
* --------------------------------------------------------------------------
Vctrl     vset   0      0.2
Rctrl     vset   vctrl  3.85k
Cctrl     vctrl  0      1.1p

* --------------------------------------------------------------------------
* Band bits from the logic through 1 kOhm
* --------------------------------------------------------------------------
* Every run starts from the operating point, where the ring sits at its
* balance point. Vkick adds a 6 ps pulse on band0, which reaches the band
* capacitor on one ring node only and starts the ring within 0.2 ns.
Vband0    bset0  0      0
Vkick     bset0  bkick  pwl(0 0 2p 0.35 8p 0)
Vband1    bset1  0      0
Vband2    bset2  0      0
Vband3    bset3  0      0
Rband0    bkick  band0  1k
Rband1    bset1  band1  1k
Rband2    bset2  band2  1k
Rband3    bset3  band3  1k

* --------------------------------------------------------------------------
* Oscillator with the divider's first stage (2 fF) and the buffer into
* the 20 fF CLKOUT load
* --------------------------------------------------------------------------
Xvco      vdd 0 vctrl band0 band1 band2 band3 out  vco
Cdivider  out    0      2f
Xbuf      vdd 0 out clkout  buf
Cclkout   clkout 0      20f

* Bands run, all of them unless a short check names a span
.param first_band = 0
.param last_band  = 15
.csparam first = {first_band}
.csparam last  = {last_band}

.option method=trap

.control
set noaskquit

* --------------------------------------------------------------------------
* Supply of this corner, read from the operating point
* --------------------------------------------------------------------------
op
let vsup = v(vdd)
set vsup = "$&vsup"
let vh = $vsup/2
set vh = "$&vh"

setplot const
let flo   = vector(16)
let fhi   = vector(16)
let fails = 0

* --------------------------------------------------------------------------
* Every band at both window ends. The pgate mirror settles within 1.4 ns
* of the start, and six periods are measured after that. The step is a
* fiftieth of the shortest period the band can have at any corner or
* crossing, and the run is long enough for the longest one.
* --------------------------------------------------------------------------
set settle = 1.4n
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if ($band < const.first) | ($band > const.last)
    continue
  end
  let b0 = $vsup*($band - 2*floor($band/2))
  let b1 = $vsup*(floor($band/2) - 2*floor($band/4))
  let b2 = $vsup*(floor($band/4) - 2*floor($band/8))
  let b3 = $vsup*(floor($band/8) - 2*floor($band/16))
  alter vband0 dc = $&b0
  alter vband1 dc = $&b1
  alter vband2 dc = $&b2
  alter vband3 dc = $&b3
  let tstep = 1/(50*(5.6e9 + 0.3e9*$band))
  let tstop = 1.4e-9 + 7/(1.6e9 + 0.2e9*$band)
  set tstep = "$&tstep"
  set tstop = "$&tstop"

  foreach end 0 1
    if $end eq 0
      alter vctrl dc = 0.2
    else
      alter vctrl dc = 0.45
    end
    tran $tstep $tstop
    let ta = -1
    let tb = -1
    meas tran ta when v(clkout)=$vh rise=1 td=$settle > /dev/null
    meas tran tb when v(clkout)=$vh rise=7 td=$settle > /dev/null
    if ta < 0 | tb <= ta
      echo "error: band $band, end $end: fewer than seven CLKOUT edges"
      let const.fails = const.fails + 1
      let fghz = 0
    else
      let fghz = 6/(tb - ta)/1e9
    end
    if $end eq 0
      let const.flo[$band] = fghz
    else
      let const.fhi[$band] = fghz
    end
    destroy
  end
end

* --------------------------------------------------------------------------
* Power at band 8 and vctrl 0.325 V, over six whole periods
* --------------------------------------------------------------------------
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
alter vband3 dc = $vsup
alter vctrl dc = 0.325
let tstep = 1/(50*(5.6e9 + 0.3e9*8))
let tstop = 1.4e-9 + 7/(1.6e9 + 0.2e9*8)
set tstep = "$&tstep"
set tstop = "$&tstop"
tran $tstep $tstop
let ta = -1
let tb = -1
meas tran ta when v(clkout)=$vh rise=1 td=$settle > /dev/null
meas tran tb when v(clkout)=$vh rise=7 td=$settle > /dev/null
let isup = 0
if ta < 0 | tb <= ta
  echo "error: no CLKOUT edges in the power run"
  let const.fails = const.fails + 1
else
  meas tran isup avg i(vsupply) from=$&ta to=$&tb > /dev/null
end
let pmw = -isup*$vsup*1e3
set pmw = "$&pmw"
setplot const

if fails > 0
  echo "error: $&fails runs failed, no figures printed"
  quit 1
end

* --------------------------------------------------------------------------
* Figures. Overlap is the shared span of two adjacent bands over the wider
* of their two ranges, negative for a gap.
* --------------------------------------------------------------------------
let range = fhi - flo
let kvco  = range/0.25
let fmin  = flo[first]
let fmax  = fhi[last]
let ovmin = 1e9
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if ($band < first) | ($band > last)
    continue
  end
  let fmin = min(fmin, flo[$band])
  let fmax = max(fmax, fhi[$band])
  if $band < last
    let next  = $band + 1
    let wide  = max(range[$band], range[next])
    let ovmin = min(ovmin, 100*(fhi[$band] - flo[next])/wide)
  end
end

echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_pct = $&ovmin"
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if ($band < first) | ($band > last)
    continue
  end
  let lo   = flo[$band]
  let hi   = fhi[$band]
  let gain = kvco[$band]
  echo "f_lo_b{$band}_ghz = $&lo"
  echo "f_hi_b{$band}_ghz = $&hi"
  echo "kvco_b{$band}_ghz_per_v = $&gain"
end
echo "power_mw = $pmw"
.endc

.end
