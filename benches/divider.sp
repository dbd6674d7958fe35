Divider bench: modulus stepping, tap timing and power
* --------------------------------------------------------------------------
* divider.sp       Divider modulus stepping, tap timing and power
* --------------------------------------------------------------------------

.include spice/div.sp
.include spice/pfd.sp

.param tck = {1/6g}

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------
Vsupply   vdd    0      {vdd}
Vdivider  vdd    vdiv   0
Vdriver   vdd    vdrv   0

* --------------------------------------------------------------------------
* Clock, shaped by an inverter as the ring's level restore would drive it
* --------------------------------------------------------------------------
Vclock    ckin   0      pulse(0 {vdd} 0 18p 18p {tck/2-18p} {tck})
Nckp      clk    ckin   vdrv vdd  pmos_lvt nfin=3 l=21n   $ level-restore strength
Nckn      clk    ckin   0    0    nmos_lvt nfin=3 l=21n   $ level-restore strength

* --------------------------------------------------------------------------
* Modulus bits from the logic through 1 kOhm, rewritten by the control block
* --------------------------------------------------------------------------
Vm0       mset0  0      pwl(0 {vdd} 1 {vdd})
Vm1       mset1  0      pwl(0 {vdd} 1 {vdd})
Vm2       mset2  0      pwl(0 0 1 0)
Vm3       mset3  0      pwl(0 0 1 0)
Rm0       mset0  m0     1k
Rm1       mset1  m1     1k
Rm2       mset2  m2     1k
Rm3       mset3  m3     1k

* --------------------------------------------------------------------------
* Divider and its loads
* --------------------------------------------------------------------------
Xdivider  vdiv 0 clk m0 m1 m2 m3 div win smp  div
Cwin      win    0      5f
Csmp      smp    0      3f

* The phase detector is the real load of div. Its ref input is held low,
* so only the div side switches.
Rref      refin  0      1k
Xdetector vdd 0 refin div vdd up dn  pfd
Cup       up     0      1f
Cdn       dn     0      1f

.option method=trap

.control
set noaskquit

* --------------------------------------------------------------------------
* Modulus sequence, one value per divider cycle from the reference edge E0.
* Scalars pass between runs as shell variables, since every run opens a new
* plot and hides the vectors of the last one.
* --------------------------------------------------------------------------
set sequence = ( 12 3 11 4 10 5 9 6 8 7 7 )
set minit    = 3
set mdelay   = 150p
set medge    = 15p
set step     = 3p
set errors0  = 0
set errors1  = 0
set failures = 0
set vsup     = 0

foreach pass 0 1

  * 6 GHz, then the top of the band search: 11 GHz at the fast corner,
  * which is known by its supply, and 9 GHz elsewhere
  if $pass eq 0
    let fclk = 6e9
  else
    if $vsup > 0.72
      let fclk = 11e9
    else
      let fclk = 9e9
    end
  end
  let tper = 1/fclk
  set tper = "$&tper"
  set fclk = "$&fclk"
  alterparam tck = $tper
  reset

  * ------------------------------------------------------------------------
  * Start-up run: the second win edge is the reference E0
  * ------------------------------------------------------------------------
  let tpre = 60*$tper
  tran $step $&tpre uic
  let vsup = v(vdd)[0]
  let vh   = vsup/2
  set vsup = "$&vsup"
  set vh   = "$&vh"
  let e0   = -1
  meas tran e0 when v(win)=$vh rise=2 > /dev/null
  if e0 < 0
    echo "error: no win edge in the start-up run"
    quit 1
  end
  set e0 = "$&e0"

  * ------------------------------------------------------------------------
  * Modulus waveforms: the value for cycle j is applied mdelay after the
  * predicted E(j), as the logic clocked by win would apply it
  * ------------------------------------------------------------------------
  let ncyc = 0
  foreach m $sequence
    let ncyc = ncyc + 1
  end
  let npts = 4*ncyc + 2
  let w0 = vector(npts)
  let w1 = vector(npts)
  let w2 = vector(npts)
  let w3 = vector(npts)
  let mp = $minit
  let w0[1] = $vsup*(mp - 2*floor(mp/2))
  let w1[1] = $vsup*(floor(mp/2) - 2*floor(mp/4))
  let w2[1] = $vsup*(floor(mp/4) - 2*floor(mp/8))
  let w3[1] = $vsup*(floor(mp/8) - 2*floor(mp/16))
  let tedge = $e0
  let i = 2
  foreach m $sequence
    let ta = tedge + $mdelay
    let tb = ta + $medge
    let w0[i] = ta
    let w1[i] = ta
    let w2[i] = ta
    let w3[i] = ta
    let w0[i + 1] = $vsup*(mp - 2*floor(mp/2))
    let w1[i + 1] = $vsup*(floor(mp/2) - 2*floor(mp/4))
    let w2[i + 1] = $vsup*(floor(mp/4) - 2*floor(mp/8))
    let w3[i + 1] = $vsup*(floor(mp/8) - 2*floor(mp/16))
    let mp = $m
    let w0[i + 2] = tb
    let w1[i + 2] = tb
    let w2[i + 2] = tb
    let w3[i + 2] = tb
    let w0[i + 3] = $vsup*(mp - 2*floor(mp/2))
    let w1[i + 3] = $vsup*(floor(mp/2) - 2*floor(mp/4))
    let w2[i + 3] = $vsup*(floor(mp/4) - 2*floor(mp/8))
    let w3[i + 3] = $vsup*(floor(mp/8) - 2*floor(mp/16))
    let tedge = tedge + (16 + mp)*$tper
    let i = i + 4
  end
  let tstop = tedge + 4*$tper
  alter @vm0[pwl] = w0
  alter @vm1[pwl] = w1
  alter @vm2[pwl] = w2
  alter @vm3[pwl] = w3

  * ------------------------------------------------------------------------
  * Main run
  * ------------------------------------------------------------------------
  tran $step $&tstop uic

  let tck10 = -1
  meas tran tck10 trig v(clk) val=$vh rise=10 targ v(clk) val=$vh rise=20 > /dev/null
  if tck10 < 0
    set failures = "$failures + 1"
  end
  let tvco = tck10/10

  * cycle lengths against both latencies, and the taps of each cycle
  let e0    = $e0
  let tfrom = e0 - tvco/2
  let tpred = e0
  let winw  = 4
  let divd  = 2
  let smpd  = 8
  let smpw  = 4
  let mlo   = 1
  let mhi   = -1
  let err0  = 0
  let err1  = 0
  let fail  = 0
  let mp    = $minit
  let k     = 1
  foreach m $sequence
    let ea = -1
    let eb = -1
    let kn = k + 1
    meas tran ea when v(win)=$vh rise=$&k td=$&tfrom > /dev/null
    meas tran eb when v(win)=$vh rise=$&kn td=$&tfrom > /dev/null
    if ea < 0 | eb < 0
      let fail = fail + 1
    end
    let cyc = (eb - ea)/tvco
    if abs(cyc - 16 - $m) > 0.25
      let err0 = err0 + 1
    end
    if abs(cyc - 16 - mp) > 0.25
      let err1 = err1 + 1
    end

    let tf = -1
    let tr = -1
    let ts = -1
    let tg = -1
    meas tran tf when v(win)=$vh fall=1 td=$&ea > /dev/null
    meas tran tr when v(div)=$vh rise=1 td=$&ea > /dev/null
    meas tran ts when v(smp)=$vh rise=1 td=$&ea > /dev/null
    meas tran tg when v(smp)=$vh fall=1 td=$&ea > /dev/null
    if tf < 0 | tr < 0 | ts < 0 | tg < 0
      let fail = fail + 1
    end
    let x = (tf - ea)/tvco
    if abs(x - 4) > abs(winw - 4)
      let winw = x
    end
    let x = (tr - ea)/tvco
    if abs(x - 2) > abs(divd - 2)
      let divd = x
    end
    let x = (ts - ea)/tvco
    if abs(x - 8) > abs(smpd - 8)
      let smpd = x
    end
    let x = (tg - ts)/tvco
    if abs(x - 4) > abs(smpw - 4)
      let smpw = x
    end
    let x = tpred + $mdelay - ea
    if x < mlo
      let mlo = x
    end
    if x > mhi
      let mhi = x
    end
    let tpred = tpred + (16 + $m)*$tper
    let mp = $m
    let k = k + 1
  end
  set errors0  = "$&err0 + $errors0"
  set errors1  = "$&err1 + $errors1"
  set failures = "$&fail + $failures"

  if $pass eq 0
    let isup = -1
    let tb   = tpred
    meas tran isup avg i(vdivider) from=$&e0 to=$&tb > /dev/null
    if isup < 0
      set failures = "$failures + 1"
    end
    let power = 1000*$vsup*isup
    set power_mw       = "$&power"
    let idrv = -1
    meas tran idrv avg i(vdriver) from=$&e0 to=$&tb > /dev/null
    if idrv < 0
      set failures = "$failures + 1"
    end
    let power = 1000*$vsup*idrv
    set clock_drive_mw = "$&power"
    set win_tvco       = "$&winw"
    set div_tvco       = "$&divd"
    set smp_tvco       = "$&smpd"
    set smp_width_tvco = "$&smpw"
    let x = 1e12*mlo
    set mstep_min_ps   = "$&x"
    let x = 1e12*mhi
    set mstep_max_ps   = "$&x"
  else
    let x = $fclk/1e9
    set fmax_ghz            = "$&x"
    set win_tvco_fmax       = "$&winw"
    set div_tvco_fmax       = "$&divd"
    set smp_tvco_fmax       = "$&smpd"
    set smp_width_tvco_fmax = "$&smpw"
  end
end

let failures = $failures
if failures > 0
  echo "error: $&failures measurements failed"
  quit 1
end

let errors0 = $errors0
let errors1 = $errors1
if errors0 <= errors1
  let modulus_latency  = 0
  let div_count_errors = errors0
else
  let modulus_latency  = 1
  let div_count_errors = errors1
end

echo "div_count_errors = $&div_count_errors"
echo "modulus_latency = $&modulus_latency"
echo "win_tvco = $win_tvco"
echo "div_tvco = $div_tvco"
echo "smp_tvco = $smp_tvco"
echo "smp_width_tvco = $smp_width_tvco"
echo "power_mw = $power_mw"
echo "clock_drive_mw = $clock_drive_mw"
echo "mstep_min_ps = $mstep_min_ps"
echo "mstep_max_ps = $mstep_max_ps"
echo "fmax_ghz = $fmax_ghz"
echo "win_tvco_fmax = $win_tvco_fmax"
echo "div_tvco_fmax = $div_tvco_fmax"
echo "smp_tvco_fmax = $smp_tvco_fmax"
echo "smp_width_tvco_fmax = $smp_width_tvco_fmax"
.endc
.end
