Divider fit: tap delays and clock input load
* --------------------------------------------------------------------------
* fit_divider.sp   Divider taps and input load for the loop model
* --------------------------------------------------------------------------

.option method=trap

* Modulus 23, the middle of the range
.param tck = {1/(23*250e6)}
.include fit.inc

.csparam tck  = {tck}
.csparam vsup = {vdd}

* --------------------------------------------------------------------------
* Supply
* --------------------------------------------------------------------------

Vsupply   vdd    0      {vdd}

* --------------------------------------------------------------------------
* Clock, shaped by an inverter as the ring's level restore would drive it
* --------------------------------------------------------------------------
* Vclk measures the charge that the divider draws at each clock edge.

Vclock    ckin   0      pulse(0 {vdd} 0 18p 18p {tck/2-18p} {tck})
Nckp      drv    ckin   vdd  vdd  pmos_lvt nfin=3 l=21n   $ level-restore strength
Nckn      drv    ckin   0    0    nmos_lvt nfin=3 l=21n   $ level-restore strength
Vclk      drv    clk    0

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
* The phase detector is the real load of div. Its ref input is held low,
* so only the div side switches.

Xdivider  vdd 0 clk m0 m1 m2 m3 div win smp  div
Cwin      win    0      5f
Csmp      smp    0      3f
Rref      refin  0      1k
Xdetector vdd 0 refin div vdd up dn  pfd
Cup       up     0      1f
Cdn       dn     0      1f

.control
set noaskquit
let half  = vsup/2
let fails = 0

* --------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------
* The dynamic nodes have no DC solution, so the run starts with uic. The
* chain can give one or two short win pulses as it leaves its start state
* (ff with the wire loads doubled), so E is the first win edge after 20
* clock periods and the count is taken to the next.

let tstop = 70*tck
let tmax  = tck/50
tran 2p $&tstop 0 $&tmax uic

let e1 = -1
let e2 = -1
let tskip = 20*tck
meas tran e1 when v(win)=$&half rise=1 td=$&tskip > /dev/null
meas tran e2 when v(win)=$&half rise=2 td=$&tskip > /dev/null
if e1 < 0 | e2 < 0
  echo "error: fewer than two win edges after the start"
  quit 1
end

* Clock period from ten periods ahead of E
let c1 = -1
let c2 = -1
let from = e1 - 12*tck
meas tran c1 when v(clk)=$&half rise=1 td=$&from > /dev/null
meas tran c2 when v(clk)=$&half rise=11 td=$&from > /dev/null
let tvco = (c2 - c1)/10

* The counted edge is the last clock rise ahead of E
let tc = -1
let from = e1 - tvco
meas tran tc when v(clk)=$&half rise=1 td=$&from > /dev/null

let tf = -1
let td = -1
let ts = -1
meas tran tf when v(win)=$&half fall=1 td=$&e1 > /dev/null
meas tran td when v(div)=$&half rise=1 td=$&e1 > /dev/null
meas tran ts when v(smp)=$&half rise=1 td=$&e1 > /dev/null
if c1 < 0 | c2 < 0 | tc < 0 | tc > e1 | tf < 0 | td < 0 | ts < 0
  echo "error: a tap or clock edge is missing"
  quit 1
end

let count = (e2 - e1)/tvco
if abs(count - 23) > 0.25
  echo "error: the divider counted $&count periods at modulus 23"
  quit 1
end

* --------------------------------------------------------------------------
* Clock input load
* --------------------------------------------------------------------------
* The charge drawn over each rising half period, averaged over the ten
* periods, gives the capacitance that loads the ring as the divider does.

let qrun = integ(i(vclk))
let qsum = 0
let k = 0
while k < 10
  let ta = c1 + k*tvco - tvco/4
  let tb = ta + tvco/2
  let qa = -1e9
  let qb = -1e9
  meas tran qa find qrun at=$&ta > /dev/null
  meas tran qb find qrun at=$&tb > /dev/null
  let fails = fails + (qa eq -1e9) + (qb eq -1e9)
  let qsum = qsum + qb - qa
  let k = k + 1
end
if fails > 0
  echo "error: $&fails charge measures failed"
  quit 1
end

let e_delay = e1 - tc
let div_t   = (td - e1)/tvco
let win_t   = (tf - e1)/tvco
let smp_t   = (ts - e1)/tvco
let cload   = qsum/10/vsup
echo "div_e_delay_s = $&e_delay"
echo "div_div_tvco = $&div_t"
echo "div_win_tvco = $&win_t"
echo "div_smp_tvco = $&smp_t"
echo "div_clock_load_f = $&cload"
.endc

.end
