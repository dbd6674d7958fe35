Ring fit: frequency of every band at one control voltage
* --------------------------------------------------------------------------
* fit_ring.sp      Band frequencies for the loop model
* --------------------------------------------------------------------------

.option method=trap

* cdiv draws the charge that the divider's clock input draws at each edge,
* measured by fit_divider.sp at the same corner. A band from 0 to 15 is run
* alone, and -1 runs all 16.
.param vctrl = 0.325
.param cdiv  = 2f
.param band  = -1
.include fit.inc

.csparam vsup = {vdd}
.csparam only = {band}

* --------------------------------------------------------------------------
* Supply and control voltage through the filter resistor, loaded by C2
* --------------------------------------------------------------------------

Vsupply   vdd    0      {vdd}
Vctrl     vset   0      {vctrl}
Rctrl     vset   vctrl  {3.85k*rscale}
Cctrl     vctrl  0      {1.1p*cscale}

* --------------------------------------------------------------------------
* Band bits from the logic through 1 kOhm
* --------------------------------------------------------------------------
* Every run starts from the operating point, where the ring sits at its
* balance point, and a 6 ps pulse on band0 starts it.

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
* Oscillator, divider load and buffer into the 20 fF CLKOUT load
* --------------------------------------------------------------------------

Xvco      vdd 0 vctrl band0 band1 band2 band3 out  vco
Cdivider  out    0      {cdiv}
Xbuf      vdd 0 out clkout  buf
Cclkout   clkout 0      20f

.control
set noaskquit
let half  = vsup/2
let fails = 0

* --------------------------------------------------------------------------
* Bands
* --------------------------------------------------------------------------
* The frequency falls by about 0.5 % over the first 3 ns after the start,
* while the ring's supply node finds its running level, so five periods
* are measured from 3 ns. The step is a fiftieth of the shortest period
* the band can have at any corner, and the run is long enough for the
* longest.

if only > 15 | (only < 0 & only <> -1) | only <> floor(only)
  echo "error: band must be a band from 0 to 15 or -1 for all, not $&only"
  quit 1
end
let first = 0
let last  = 15
if only >= 0
  let first = only
  let last  = only
end

let fband = vector(16)
let band = first
while band <= last
  let b0 = vsup*(band - 2*floor(band/2))
  let b1 = vsup*(floor(band/2) - 2*floor(band/4))
  let b2 = vsup*(floor(band/4) - 2*floor(band/8))
  let b3 = vsup*(floor(band/8) - 2*floor(band/16))
  alter vband0 dc = $&b0
  alter vband1 dc = $&b1
  alter vband2 dc = $&b2
  alter vband3 dc = $&b3
  let tstep = 1/(50*(4.6e9 + 0.36e9*band))
  let tstop = 3.0e-9 + 6/(2.2e9 + 0.26e9*band)
  tran $&tstep $&tstop
  let ta = -1
  let tb = -1
  meas tran ta when v(clkout)=$&const.half rise=1 td=3n > /dev/null
  meas tran tb when v(clkout)=$&const.half rise=6 td=3n > /dev/null
  if ta < 0 | tb <= ta
    echo "error: band $&const.band gave fewer than six CLKOUT edges"
    let const.fails = const.fails + 1
  else
    let const.fband[const.band] = 5/(tb - ta)
  end
  destroy
  setplot const
  let band = band + 1
end
if fails > 0
  quit 1
end

let band = first
while band <= last
  let f = fband[band]
  echo "vco_b{$&band}_hz = $&f"
  let band = band + 1
end
.endc

.end
