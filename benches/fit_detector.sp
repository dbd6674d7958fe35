Detector fit: reset width in lock
* --------------------------------------------------------------------------
* fit_detector.sp  Detector reset width for the loop model
* --------------------------------------------------------------------------

.option method=trap

* In lock REF leads DIV by about 2 TVCO
.param tvco = {1/(23*250e6)}
.param lead = {2*tvco}
.include fit.inc

.csparam vsup = {vdd}
.csparam lead = {lead}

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

.control
set noaskquit
let half = vsup/2

* The dynamic flip-flops have no DC solution, so the run starts with uic.
* The first cycle is left out.
tran 1p 13n 0 2p uic

let widths = vector(2)
let ups    = vector(2)
let fails  = 0
let k = 0
while k < 2
  let from = 4.5n + k*4n
  let d1 = -1
  let d2 = -1
  let u1 = -1
  let u2 = -1
  meas tran d1 when v(dn)=$&half rise=1 td=$&from > /dev/null
  meas tran d2 when v(dn)=$&half fall=1 td=$&from > /dev/null
  meas tran u1 when v(up)=$&half rise=1 td=$&from > /dev/null
  meas tran u2 when v(up)=$&half fall=1 td=$&from > /dev/null
  if d1 < 0 | d2 < d1 | u1 < 0 | u2 < u1
    let fails = fails + 1
  else
    let widths[k] = d2 - d1
    let ups[k] = u2 - u1
  end
  let k = k + 1
end
if fails > 0
  echo "error: $&fails cycles lack an UP or DN pulse"
  quit 1
end

* UP outlasts DN by the lead when both edges are equally fast
let reset = mean(widths)
let skew  = mean(ups) - reset - lead
echo "pfd_reset_s = $&reset"
echo "pfd_lead_skew_s = $&skew"
.endc

.end
