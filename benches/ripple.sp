Ripple bench: ring and buffer at one output frequency with 10 mV at 50 MHz on the supply
* --------------------------------------------------------------------------
* ripple.sp        Supply ripple run of the ring at one target frequency
* --------------------------------------------------------------------------

.option method=trap

.param ftarget = 5.75e9
.param settle  = 5n
.param periods = 5
.include fit.inc

.csparam target  = {ftarget}
.csparam vsup    = {vdd}
.csparam tsettle = {settle}
.csparam nripple = {periods}

* --------------------------------------------------------------------------
* Supply with ripple through the source impedance
* --------------------------------------------------------------------------
* 1 Ohm stands for the grid and bump between the regulator and the
* oscillator's supply pin. It lets the ring's own current move the pin as
* on chip, and drops under 0.5 mV at the ring's current. The ripple source
* is turned off during the search runs.

Vdc       vfeed0 0      {vdd}
Vripple   vfeed  vfeed0 sin(0 10m 50meg)
Rsource   vfeed  vdd    1

* --------------------------------------------------------------------------
* Control voltage through the filter resistor, loaded by C2
* --------------------------------------------------------------------------

Vctrl     vset   0      0.325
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
* Oscillator with the divider's first stage (2 fF) and the buffer into
* the 20 fF CLKOUT load
* --------------------------------------------------------------------------

Xvco      vdd 0 vctrl band0 band1 band2 band3 out  vco
Cdivider  out    0      2f
Xbuf      vdd 0 out clkout  buf
Cclkout   clkout 0      20f

.control
set noaskquit
save v(clkout) v(vdd)
let half = vsup/2

* --------------------------------------------------------------------------
* Band and control voltage for the target
* --------------------------------------------------------------------------
* Short runs without ripple at 50 steps a target period. Four periods are
* measured from 3 ns, once the ring's supply node has found its level. The
* band search starts from a line through the typical band middles and ends
* with the band whose frequency at 0.325 V lies nearest the target, with
* both of its neighbours on the far side or off the code range. The control
* voltage then follows the secant until the frequency is within 0.1 %.

alter @vripple[sin] = [ 0 0 50e6 ]
let fband    = vector(16)*0 - 1
let bandstep = 0.28e9
let band     = floor((target - 3.77e9)/bandstep + 0.5)
let band     = max(0, min(15, band))
let vc       = 0.325
let f        = 0
let vprev    = 0
let fprev    = 0
let lastband = -1
let phase    = 0
let runs     = 0
while phase < 2
  let b0 = vsup*(band - 2*floor(band/2))
  let b1 = vsup*(floor(band/2) - 2*floor(band/4))
  let b2 = vsup*(floor(band/4) - 2*floor(band/8))
  let b3 = vsup*(floor(band/8) - 2*floor(band/16))
  alter vband0 dc = $&b0
  alter vband1 dc = $&b1
  alter vband2 dc = $&b2
  alter vband3 dc = $&b3
  alter vctrl dc = $&vc
  let tstep = 1/(50*target)
  let tstop = 3e-9 + 8/target
  tran $&tstep $&tstop
  let ta = -1
  let tb = -1
  meas tran ta when v(clkout)=$&const.half rise=1 td=3n > /dev/null
  meas tran tb when v(clkout)=$&const.half rise=5 td=3n > /dev/null
  if ta < 0 | tb <= ta
    echo "error: band $&const.band at $&const.vc V gave fewer than five CLKOUT edges"
    quit 1
  end
  let const.f = 4/(tb - ta)
  destroy
  setplot const
  let runs = runs + 1
  echo "search run $&runs: band $&band, vctrl $&vc V, $&f Hz"
  if runs > 14
    echo "error: no band and control voltage for $&target Hz after 14 runs"
    quit 1
  end

  if phase = 0
    let fband[band] = f
    if lastband >= 0
      let bandstep = abs(f - fband[lastband])/abs(band - lastband)
    end
    let lastband = band
    let jump = floor((target - f)/bandstep + 0.5)
    let next = max(0, min(15, band + jump))
    if next = band | fband[next] >= 0
      let next = band + 1
      if target < f
        let next = band - 1
      end
    end
    if next >= 0 & next <= 15
      if fband[next] < 0
        let band = next
      else
        let phase = 1
      end
    else
      let phase = 1
    end
    if phase = 1
      let best = -1
      let k = 0
      while k < 16
        if fband[k] >= 0
          if best < 0
            let best = k
          else
            if abs(target - fband[k]) < abs(target - fband[best])
              let best = k
            end
          end
        end
        let k = k + 1
      end
      let band  = best
      let fprev = fband[band]
      let vprev = 0.325
      let vc    = 0.325 + (target - fprev)/2e9
    end
  else
    if abs(f - target) < 1e-3*target
      let phase = 2
    else
      let slope = (f - fprev)/(vc - vprev)
      let vprev = vc
      let fprev = f
      let vc    = vc + (target - f)/slope
      if vc < 0.1 | vc > 0.55
        echo "error: band $&band needs $&vc V for $&target Hz, far outside the window"
        quit 1
      end
    end
  end
end

if vc < 0.2 | vc > 0.45
  echo "error: band $&band needs $&vc V for $&target Hz, outside the 0.20 to 0.45 V window"
  quit 1
end
echo "band = $&band"
echo "vctrl_v = $&vc"
echo "search_runs = $&runs"

* --------------------------------------------------------------------------
* Ripple run
* --------------------------------------------------------------------------
* 200 steps a period from the start, so the step never changes inside the
* measured span, and two periods past its end for the last edge.

alter @vripple[sin] = [ 0 10e-3 50e6 ]
let tstep = 1/(200*target)
let tstop = tsettle + nripple/50e6 + 2/target
tran $&tstep $&tstop
set wr_singlescale
set wr_vecnames
wrdata clkout.txt v(clkout) v(vdd)
rusage cputime
.endc

.end
