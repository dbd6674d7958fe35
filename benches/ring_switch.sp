Ring switch bench: frequency after a band switch against the same band from its operating point
* --------------------------------------------------------------------------
* ring_switch.sp   Frequency error left by a band switch
* --------------------------------------------------------------------------

.include spice/vco.sp
.include spice/buf.sp

* --------------------------------------------------------------------------
* Supply, control voltage and load as in the ring bench
* --------------------------------------------------------------------------

Vsupply   vdd    0      {vdd}
Vctrl     vset   0      0.325
Rctrl     vset   vctrl  {3.85k*rscale}
Cctrl     vctrl  0      {1.1p*cscale}

* --------------------------------------------------------------------------
* Band bits from the logic through 1 kOhm
* --------------------------------------------------------------------------
* Each bit is a PWL source that the control section rewrites for every run.
* Vkick adds a 6 ps pulse on band0 that starts the ring from its balance
* point.

Vband0    bset0  0      pwl(0 0 1 0)
Vkick     bset0  bkick  pwl(0 0 2p 0.35 8p 0)
Vband1    bset1  0      pwl(0 0 1 0)
Vband2    bset2  0      pwl(0 0 1 0)
Vband3    bset3  0      pwl(0 0 1 0)
Rband0    bkick  band0  1k
Rband1    bset1  band1  1k
Rband2    bset2  band2  1k
Rband3    bset3  band3  1k

Xvco      vdd 0 vctrl band0 band1 band2 band3 out  vco
Cdivider  out    0      2f
Xbuf      vdd 0 out clkout  buf
Cclkout   clkout 0      20f

.option method=trap

.control
set noaskquit
op
let vsup = v(vdd)
set vsup = "$&vsup"
let vh = $vsup/2
set vh = "$&vh"

* --------------------------------------------------------------------------
* Runs
* --------------------------------------------------------------------------
* A switched run starts from the operating point in the first band and
* switches at 4 ns, once the ring has found its running level, and is
* measured over the 16 reference cycles from the eighth after the switch,
* 36 to 100 ns. A reference run starts in the second band and is measured
* over 16 reference cycles from 4 ns, since nothing moves its bias after
* the start.

set tsw   = 4n
set edge  = 15p

setplot const
let fails = 0
let freq  = vector(7)
let from  = vector(7)
let to    = vector(7)
let fast  = vector(16)
compose from values 8 8 0 15 0 15 8
compose to   values 0 15 8 8 0 15 8
let const.from = from
let const.to   = to

* A short run of bands 0, 8 and 15 at a fiftieth of the shortest period
* they can have at any corner gives their frequency, and every run then
* takes a fiftieth of its faster band's period as its largest step.
foreach band 0 8 15
  foreach bit 0 1 2 3
    let v0 = $vsup*(floor($band/2^$bit) - 2*floor($band/2^($bit+1)))
    alter @vband{$bit}[pwl] = [ 0 $&v0 1 $&v0 ]
  end
  let tstep = 1/(50*(5.6e9 + 0.3e9*$band))
  set tstep = "$&tstep"
  tran $tstep 3.5n
  let ta = -1
  let tb = -1
  meas tran ta when v(clkout)=$vh rise=1 td=1.4n > /dev/null
  meas tran tb when v(clkout)=$vh rise=5 td=1.4n > /dev/null
  if ta < 0 | tb <= ta
    echo "error: band $band: fewer than five CLKOUT edges in its short run"
    let const.fails = const.fails + 1
  else
    let const.fast[$band] = 4/(tb - ta)
  end
  destroy
end
setplot const
if fails > 0
  echo "error: $&fails short runs failed, no figures printed"
  quit 1
end

foreach run 0 1 2 3 4 5 6
  let bf = const.from[$run]
  let bt = const.to[$run]
  let tedge = $tsw + $edge
  foreach bit 0 1 2 3
    let v0 = $vsup*(floor(bf/2^$bit) - 2*floor(bf/2^($bit+1)))
    let v1 = $vsup*(floor(bt/2^$bit) - 2*floor(bt/2^($bit+1)))
    alter @vband{$bit}[pwl] = [ 0 $&v0 $tsw $&v0 $&tedge $&v1 1 $&v1 ]
  end
  if bf = bt
    set tfrom = 4n
    set tstop = 68.5n
  else
    set tfrom = 36n
    set tstop = 100.5n
  end
  let tstep = 1/(50*max(const.fast[bf], const.fast[bt]))
  set tstep = "$&tstep"
  tran $tstep $tstop

  let ta = -1
  let tc = -1
  meas tran ta when v(clkout)=$vh rise=1 td=$tfrom > /dev/null
  meas tran tc when v(clkout)=$vh rise=11 td=$tfrom > /dev/null
  if ta < 0 | tc <= ta
    echo "error: run $run: no CLKOUT edges after $tfrom"
    let const.fails = const.fails + 1
  else
    let periods = floor(64n/((tc - ta)/10))
    set periods = "$&periods"
    let last = periods + 1
    set last = "$&last"
    let tb = -1
    meas tran tb when v(clkout)=$vh rise=$last td=$tfrom > /dev/null
    if tb <= ta
      echo "error: run $run: fewer than $last CLKOUT edges after $tfrom"
      let const.fails = const.fails + 1
    else
      let const.freq[$run] = periods/(tb - ta)
    end
  end
  destroy
end

setplot const
if fails > 0
  echo "error: $&fails runs failed, no figures printed"
  quit 1
end

* --------------------------------------------------------------------------
* Figures: runs 0 to 3 against the reference of their second band
* --------------------------------------------------------------------------

let ref    = vector(16)
let ref[0]  = freq[4]
let ref[15] = freq[5]
let ref[8]  = freq[6]
let err    = vector(4)
foreach run 0 1 2 3
  let bt = to[$run]
  let err[$run] = 100*(freq[$run]/ref[bt] - 1)
  let e = err[$run]
  let bf = from[$run]
  echo "switch_{$&bf}_{$&bt}_error_pct = $&e"
end
let worst = vecmax(abs(err))
echo "switch_error_pct = $&worst"
foreach run 0 1 2 3 4 5 6
  let f = freq[$run]/1e9
  echo "run{$run}_freq_ghz = $&f"
end
quit 0
.endc

.end
