Detector noise: jitter of the UP and DN rising edges
* --------------------------------------------------------------------------
* noise_detector.sp Edge noise of the detector's UP and DN edges
* --------------------------------------------------------------------------

.option method=trap

* In lock REF leads DIV by about 2 TVCO
.param tvco = {1/(23*250e6)}
.param lead = {2*tvco}
.include fit.inc

* The default sparse solver, because KLU gives wrong .noise results
.option sparse

.csparam vsup = {vdd}

* --------------------------------------------------------------------------
* Supply
* --------------------------------------------------------------------------

Vsupply   vdd    0      {vdd}

* --------------------------------------------------------------------------
* Edges
* --------------------------------------------------------------------------
* Both inputs come through a copy of the divider's div driver into 5 fF, so
* the detector sees equal edges.

Vref      refin  0      pulse({vdd} 0 1n 18p 18p {2n-18p} 4n)
Vdiv      divin  0      pulse({vdd} 0 {1n+lead} 18p 18p {2n-18p} 4n)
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

* --------------------------------------------------------------------------
* Holds for the noise runs
* --------------------------------------------------------------------------
* holds_pfd.inc ties every inner node of the detector to a source Vfz_NODE
* through Rfz_NODE, open in the transient and 1 Ohm in the noise runs, and
* lists the nodes in pfdnodes. The outer nets get their own. Hm* gives the
* noise current into a held output as a voltage (1 V per A).

.include holds_pfd.inc
Vfz_ref   fz_ref  0     0
Vfz_div   fz_div  0     0
Vfz_up    fz_up   0     0
Vfz_dn    fz_dn   0     0
Rfz_ref   fz_ref  ref   1e12  noisy=0
Rfz_div   fz_div  div   1e12  noisy=0
Rfz_up    fz_up   up    1e12  noisy=0
Rfz_dn    fz_dn   dn    1e12  noisy=0
Hmupb     mupb    0     Vfz_upb  1
Hmup      mup     0     Vfz_up   1
Hmdnb     mdnb    0     Vfz_dnb  1
Hmdn      mdn     0     Vfz_dn   1

* Input of the noise runs, which only report output noise
Vnin      nin    0      dc 0 ac 1
Rnin      nin    0      1k  noisy=0

.control
set noaskquit
let half   = vsup/2
let cross  = vector(4)
let stages = vector(4)
let stagew = vector(4)
let stagei = vector(4)
let reset  = 0
let fl     = 1e3
let fh     = 1e7
let fails  = 0
let s      = 0

* --------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------
* The dynamic flip-flops have no DC solution, so the run starts with uic.
* The edges are read in the third cycle.

tran 1p 13n 0 2p uic
set tranplot = "$curplot"
let from = 8.5n
let c1 = -1
let c0 = -1
let c3 = -1
let c2 = -1
let e3 = -1
meas tran c1 when v(up)=$&half rise=1 td=$&from > /dev/null
meas tran c0 when v(xdetector.upb)=$&half fall=1 td=$&from > /dev/null
meas tran c3 when v(dn)=$&half rise=1 td=$&from > /dev/null
meas tran c2 when v(xdetector.dnb)=$&half fall=1 td=$&from > /dev/null
meas tran e3 when v(dn)=$&half fall=1 td=$&from > /dev/null
if c0 < 0 | c1 <= c0 | c2 < 0 | c3 <= c2 | e3 <= c3
  echo "error: the UP and DN edges' crossings were not found in order"
  quit 1
end
let const.reset = e3 - c3
let const.cross[0] = c0
let const.cross[1] = c1
let const.cross[2] = c2
let const.cross[3] = c3

* Slopes from the values 1 ps either side of the crossing
let ya0 = -1
let yb0 = -1
let ya1 = -1
let yb1 = -1
let ya2 = -1
let yb2 = -1
let ya3 = -1
let yb3 = -1
let tsa = c0 - 1p
let tsb = c0 + 1p
meas tran ya0 find v(xdetector.upb) at=$&tsa > /dev/null
meas tran yb0 find v(xdetector.upb) at=$&tsb > /dev/null
let tsa = c1 - 1p
let tsb = c1 + 1p
meas tran ya1 find v(up) at=$&tsa > /dev/null
meas tran yb1 find v(up) at=$&tsb > /dev/null
let tsa = c2 - 1p
let tsb = c2 + 1p
meas tran ya2 find v(xdetector.dnb) at=$&tsa > /dev/null
meas tran yb2 find v(xdetector.dnb) at=$&tsb > /dev/null
let tsa = c3 - 1p
let tsb = c3 + 1p
meas tran ya3 find v(dn) at=$&tsa > /dev/null
meas tran yb3 find v(dn) at=$&tsb > /dev/null
let s0 = (yb0 - ya0)/2p
let s1 = (yb1 - ya1)/2p
let s2 = (yb2 - ya2)/2p
let s3 = (yb3 - ya3)/2p
if s0 >= 0 | s1 <= 0 | s2 >= 0 | s3 <= 0
  echo "error: a stage's slope has the wrong sign or was not read"
  quit 1
end
let const.stages[0] = abs(s0)
let const.stages[1] = abs(s1)
let const.stages[2] = abs(s2)
let const.stages[3] = abs(s3)

* --------------------------------------------------------------------------
* Stage noise
* --------------------------------------------------------------------------
* Stages: 0 ref to upb, 1 upb to up, 2 div to dnb, 3 dnb to dn. At each
* stage's crossing every node of the detector is held at its value in the
* run, except the node inside the stage's own stack, so each operating
* point is the state of the edge. A stage's output node integrates its
* white noise current W over the time tau it takes to reach half the
* supply, tau = (vdd/2)/slope, so the edge moves by sqrt(W tau/2)/I, with
* I the stage's current at the crossing, which flows into the output's
* hold.

while const.s < 4
  setplot $tranplot
  let tc = const.cross[const.s]
  foreach node $pfdnodes
    let x = -99
    meas tran x find v(xdetector.$node) at=$&tc > /dev/null
    let const.fails = const.fails + (x eq -99)
    alter vfz_$node dc = $&x
    alter rfz_$node resistance = 1
  end
  foreach node ref div up dn
    let x = -99
    meas tran x find v($node) at=$&tc > /dev/null
    let const.fails = const.fails + (x eq -99)
    alter vfz_$node dc = $&x
    alter rfz_$node resistance = 1
  end
  if const.s = 0
    alter rfz_upstack resistance = 1e12
  end
  if const.s = 2
    alter rfz_dnstack resistance = 1e12
  end
  op
  if const.s = 0
    let const.stagei[0] = abs(i(vfz_upb))
    noise v(mupb) vnin dec 1 $&fl $&fh
  end
  if const.s = 1
    let const.stagei[1] = abs(i(vfz_up))
    noise v(mup) vnin dec 1 $&fl $&fh
  end
  if const.s = 2
    let const.stagei[2] = abs(i(vfz_dnb))
    noise v(mdnb) vnin dec 1 $&fl $&fh
  end
  if const.s = 3
    let const.stagei[3] = abs(i(vfz_dn))
    noise v(mdn) vnin dec 1 $&fl $&fh
  end
  setplot previous
  let n = onoise_spectrum^2
  let const.stagew[const.s] = n[4] - (n[0] - n[4])/(1/const.fl - 1/const.fh)/const.fh
  alter rfz_upstack resistance = 1
  alter rfz_dnstack resistance = 1
  let const.s = const.s + 1
end
setplot const
if fails > 0
  echo "error: $&fails node values of the run were not read"
  quit 1
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
* Both edges of a comparison count, so the detector's jitter a reference
* cycle is the UP and DN edges' jitter summed in power.

if vecmin(stagew) <= 0 | vecmin(stagei) < 1u
  echo "error: a stage's noise or current is not positive"
  quit 1
end
let tau    = half/stages
let stagej = sqrt(stagew*tau/2)/stagei
let upj    = sqrt(stagej[0]^2 + stagej[1]^2)
let dnj    = sqrt(stagej[2]^2 + stagej[3]^2)
let detj   = sqrt(upj^2 + dnj^2)
let j = 0
while j < 4
  let sj = stagej[j]
  let ij = stagei[j]
  echo "detector_stage{$&j}_jitter_s = $&sj"
  echo "detector_stage{$&j}_current_a = $&ij"
  let j = j + 1
end
echo "detector_up_jitter_s = $&upj"
echo "detector_dn_jitter_s = $&dnj"
echo "detector_jitter_s = $&detj"
echo "detector_reset_s = $&reset"
.endc

.end
