Divider noise: jitter of the retimed DIV edge
* --------------------------------------------------------------------------
* noise_divider.sp Edge noise of the DIV retiming stages
* --------------------------------------------------------------------------

.option method=trap

* Modulus 23, the middle of the range
.param tck = {1/(23*250e6)}
.include fit.inc

* The default sparse solver, because KLU gives wrong .noise results
.option sparse

.csparam tck  = {tck}
.csparam vsup = {vdd}

* --------------------------------------------------------------------------
* Supply
* --------------------------------------------------------------------------

Vsupply   vdd    0      {vdd}

* --------------------------------------------------------------------------
* Clock, shaped by an inverter as the ring's level restore would drive it
* --------------------------------------------------------------------------

Vclock    ckin   0      pulse(0 {vdd} 0 18p 18p {tck/2-18p} {tck})
Nckp      clk    ckin   vdd  vdd  pmos_lvt nfin=3 l=21n   $ level-restore strength
Nckn      clk    ckin   0    0    nmos_lvt nfin=3 l=21n   $ level-restore strength

* --------------------------------------------------------------------------
* Modulus bits from the logic through 1 kOhm
* --------------------------------------------------------------------------

Vm0       mset0  0      {vdd}
Vm1       mset1  0      {vdd}
Vm2       mset2  0      {vdd}
Vm3       mset3  0      0
Rm0       mset0  m0     1k
Rm1       mset1  m1     1k
Rm2       mset2  m2     1k
Rm3       mset3  m3     1k

* --------------------------------------------------------------------------
* Divider and its loads
* --------------------------------------------------------------------------
* The phase detector is the real load of div. Its ref input is held low.

Xdivider  vdd 0 clk m0 m1 m2 m3 div win smp  div
Cwin      win    0      5f
Csmp      smp    0      3f
Rref      refin  0      1k
Xdetector vdd 0 refin div vdd up dn  pfd
Cup       up     0      1f
Cdn       dn     0      1f

* --------------------------------------------------------------------------
* Holds for the noise runs
* --------------------------------------------------------------------------
* holds_div.inc and holds_pfd.inc tie every inner node of the divider and
* the detector to a source Vfz_NODE through Rfz_NODE, open in the transient
* and 1 Ohm in the noise runs, and list the nodes in divnodes and pfdnodes.
* The outer nets get their own. Hm* gives the noise current into a held
* output as a voltage (1 V per A).

.include holds_div.inc
.include holds_pfd.inc
Vfz_clk   fz_clk  0     0
Vfz_div   fz_div  0     0
Vfz_win   fz_win  0     0
Vfz_smp   fz_smp  0     0
Vfz_up    fz_up   0     0
Vfz_dn    fz_dn   0     0
Rfz_clk   fz_clk  clk   1e12  noisy=0
Rfz_div   fz_div  div   1e12  noisy=0
Rfz_win   fz_win  win   1e12  noisy=0
Rfz_smp   fz_smp  smp   1e12  noisy=0
Rfz_up    fz_up   up    1e12  noisy=0
Rfz_dn    fz_dn   dn    1e12  noisy=0
Hmclkt    mclkt   0     Vfz_clkt  1
Hmdivb    mdivb   0     Vfz_divb  1
Hmdiv     mdiv    0     Vfz_div   1

* Input of the noise runs, which only report output noise
Vnin      nin    0      dc 0 ac 1
Rnin      nin    0      1k  noisy=0

.control
set noaskquit
let half = vsup/2

* --------------------------------------------------------------------------
* Run to the first DIV rising edge
* --------------------------------------------------------------------------
* The dynamic nodes have no DC solution, so the run starts with uic. The
* first clocked DIV edge came by 22 clock periods at every corner tried,
* with the wire loads doubled too.

let stages = vector(3)
let stagew = vector(3)
let stagei = vector(3)
let cross  = vector(3)
let fl     = 1e3
let fh     = 1e7
let fails  = 0
let s      = 0
let tstop  = 25*tck
let tmax   = tck/100
tran $&tmax $&tstop 0 $&tmax uic
set tranplot = "$curplot"

* DIV rises as clk rises: clkt follows clk through the pass gate, divb
* falls and the driver lifts div. Each stage's output crosses half the
* supply at cross[s], and its slope there comes from the values 1 ps
* either side. div also rises within the first period as the driver leaves
* its uic state, so the edge is sought from two periods on. Any clocked
* edge will do, a start-up pulse included, since the retiming stage makes
* every one.
let c3 = -1
let c2 = -1
let c1 = -1
let tdc = 2*tck
meas tran c3 when v(div)=$&half rise=1 td=$&tdc > /dev/null
let tdc = c3 - tck/2
meas tran c2 when v(xdivider.divb)=$&half fall=1 td=$&tdc > /dev/null
let tdc = c2 - tck/2
meas tran c1 when v(xdivider.clkt)=$&half rise=1 td=$&tdc > /dev/null
if c3 < 0 | c2 < 0 | c1 < 0 | c2 >= c3 | c1 >= c2
  echo "error: the DIV edge's crossings were not found in order"
  quit 1
end
let const.cross[0] = c1
let const.cross[1] = c2
let const.cross[2] = c3
let ya0 = -1
let yb0 = -1
let ya1 = -1
let yb1 = -1
let ya2 = -1
let yb2 = -1
let tsa = c1 - 1p
let tsb = c1 + 1p
meas tran ya0 find v(xdivider.clkt) at=$&tsa > /dev/null
meas tran yb0 find v(xdivider.clkt) at=$&tsb > /dev/null
let tsa = c2 - 1p
let tsb = c2 + 1p
meas tran ya1 find v(xdivider.divb) at=$&tsa > /dev/null
meas tran yb1 find v(xdivider.divb) at=$&tsb > /dev/null
let tsa = c3 - 1p
let tsb = c3 + 1p
meas tran ya2 find v(div) at=$&tsa > /dev/null
meas tran yb2 find v(div) at=$&tsb > /dev/null
let s1 = (yb0 - ya0)/2p
let s2 = (yb1 - ya1)/2p
let s3 = (yb2 - ya2)/2p
if s1 <= 0 | s2 >= 0 | s3 <= 0
  echo "error: a stage's slope has the wrong sign or was not read"
  quit 1
end
let const.stages[0] = abs(s1)
let const.stages[1] = abs(s2)
let const.stages[2] = abs(s3)

* --------------------------------------------------------------------------
* Stage noise
* --------------------------------------------------------------------------
* At each stage's crossing every node of the divider and the detector is
* held at its value in the run, except the nodes inside the stage's own
* stack, so each operating point is the state of the edge. The dynamic
* nodes have no DC solution of their own. A stage's output node integrates its white noise
* current W over the time tau it takes to reach half the supply,
* tau = (vdd/2)/slope, so the edge moves by sqrt(W tau/2)/I, with I the
* stage's current at the crossing, which flows into the output's hold.

while const.s < 3
  setplot $tranplot
  let tc = const.cross[const.s]
  foreach node $divnodes
    let x = -99
    meas tran x find v(xdivider.$node) at=$&tc > /dev/null
    let const.fails = const.fails + (x eq -99)
    alter vfz_$node dc = $&x
    alter rfz_$node resistance = 1
  end
  foreach node $pfdnodes
    let x = -99
    meas tran x find v(xdetector.$node) at=$&tc > /dev/null
    let const.fails = const.fails + (x eq -99)
    alter vfz_$node dc = $&x
    alter rfz_$node resistance = 1
  end
  foreach node clk div win smp up dn
    let x = -99
    meas tran x find v($node) at=$&tc > /dev/null
    let const.fails = const.fails + (x eq -99)
    alter vfz_$node dc = $&x
    alter rfz_$node resistance = 1
  end
  if const.s = 1
    alter rfz_dvg resistance = 1e12
    alter rfz_dvh resistance = 1e12
  end
  op
  if const.s = 0
    let const.stagei[0] = abs(i(vfz_clkt))
  end
  if const.s = 1
    let const.stagei[1] = abs(i(vfz_divb))
  end
  if const.s = 2
    let const.stagei[2] = abs(i(vfz_div))
  end
  if const.s = 0
    noise v(mclkt) vnin dec 1 $&fl $&fh
  end
  if const.s = 1
    noise v(mdivb) vnin dec 1 $&fl $&fh
  end
  if const.s = 2
    noise v(mdiv) vnin dec 1 $&fl $&fh
  end
  setplot previous
  let n = onoise_spectrum^2
  let const.stagew[const.s] = n[4] - (n[0] - n[4])/(1/const.fl - 1/const.fh)/const.fh
  alter rfz_dvg resistance = 1
  alter rfz_dvh resistance = 1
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

if vecmin(stagew) <= 0 | vecmin(stagei) < 1u
  echo "error: a stage's noise or current is not positive"
  quit 1
end
let tau    = half/stages
let stagej = sqrt(stagew*tau/2)/stagei
let divj   = sqrt(mean(stagej^2)*3)
let j = 0
while j < 3
  let sj = stagej[j]
  let ij = stagei[j]
  echo "divider_stage{$&j}_jitter_s = $&sj"
  echo "divider_stage{$&j}_current_a = $&ij"
  let j = j + 1
end
echo "divider_jitter_s = $&divj"
.endc

.end
