Temperature bench: every band at one control voltage and one temperature
* --------------------------------------------------------------------------
* temperature.sp   Band frequencies at one temperature end
* --------------------------------------------------------------------------

.option method=trap

* fit.inc carries the corner's header with its .temp replaced, the netlist,
* vpoint, the control voltage of this run, and bandmask, which has bit k set
* when band k is run.
.param vpoint   = 0.325
.param bandmask = 65535
.include fit.inc

.csparam vsup  = {vdd}
.csparam vtune = {vpoint}
.csparam mask  = {bandmask}

* --------------------------------------------------------------------------
* Supply, control voltage and band bits
* --------------------------------------------------------------------------
* vctrl is held by an ideal source, since only the mean frequency is
* measured. Every run starts from the operating point, and a 6 ps pulse on
* band0 starts the ring.

Vsupply   vdd    0      {vdd}
Vctrl     vctrl  0      {vpoint}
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
Cdivider  out    0      2f
Xbuf      vdd 0 out clkout  buf
Cclkout   clkout 0      20f

* The simulator's own temperature, read back to confirm the override
Btemp     tsense 0      v = temper
Rtemp     tsense 0      1k

.control
set noaskquit
op
let tsim = v(tsense)
echo "temperature_c = $&tsim"
setplot const
let half  = vsup/2
let fails = 0

* --------------------------------------------------------------------------
* Every band of the mask
* --------------------------------------------------------------------------
* The ring's supply node settles with a time constant near 1 ns after the
* start, so four periods are measured from 3.5 ns, where band 0 at ss,
* 100 C and 0.45 V runs 0.16 % above its final frequency and band 8
* 0.06 %. The step is a fiftieth of the shortest period the band can have
* at any corner and temperature, except band 0 at ff and 0.45 V, which gets
* 49.5 steps a period.

* The parameter can arrive a hair below its integer value, so it is rounded
* before its bits are read.
let bits = floor(mask + 0.5)
let band = -1
while band < 15
  let band = band + 1
  let chosen = floor(bits/2^band) - 2*floor(bits/2^(band + 1))
  if chosen = 0
    continue
  end
  let b0 = vsup*(band - 2*floor(band/2))
  let b1 = vsup*(floor(band/2) - 2*floor(band/4))
  let b2 = vsup*(floor(band/4) - 2*floor(band/8))
  let b3 = vsup*(floor(band/8) - 2*floor(band/16))
  alter vband0 dc = $&b0
  alter vband1 dc = $&b1
  alter vband2 dc = $&b2
  alter vband3 dc = $&b3
  let tstep = 1/(50*(5.4e9 + 0.23e9*band))
  let tstop = 3.5e-9 + 5/(3.2e9 + 0.16e9*band)
  tran $&tstep $&tstop
  let ta = -1
  let tb = -1
  meas tran ta when v(clkout)=$&const.half rise=1 td=3.5n > /dev/null
  meas tran tb when v(clkout)=$&const.half rise=5 td=3.5n > /dev/null
  if ta < 0 | tb <= ta
    echo "error: band $&const.band gave fewer than five CLKOUT edges"
    let const.fails = const.fails + 1
  else
    let f = 4/(tb - ta)
    echo "tune $&const.band $&const.vtune $&f"
  end
  destroy
  setplot const
end
if fails > 0
  quit 1
end
quit
.endc

.end
