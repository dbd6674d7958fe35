Bias mirrors into their receiving diodes
* --------------------------------------------------------------------------
* bias.sp          Bias output currents into their real loads
* --------------------------------------------------------------------------

.include spice/bias.sp

* --------------------------------------------------------------------------
* Supply, reference and block
* --------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Iref  vdd   iref  20u
Xbias vdd 0 iref icp ioff idac isen bias

* --------------------------------------------------------------------------
* Receiving diodes, each through an ammeter
* --------------------------------------------------------------------------
* The loads copy the diodes at the far end, so every output sits at the
* voltage it sees in the loop.

* cp UP reference, three degenerated PMOS
Npd1  icpl  icpl  spd1  vdd   pmos_lvt nfin=8 l=42n
Npd2  icpl  icpl  spd2  vdd   pmos_lvt nfin=8 l=42n
Npd3  icpl  icpl  spd3  vdd   pmos_lvt nfin=8 l=42n
Rpd1  vdd   spd1  {3.5k*rscale}
Rpd2  vdd   spd2  {3.5k*rscale}
Rpd3  vdd   spd3  {3.5k*rscale}
Vicp  icpl  icp   0

* dac gain reference, two degenerated PMOS
Npa1  idacl idacl spa1  vdd   pmos_slvt nfin=32 l=21n
Npa2  idacl idacl spa2  vdd   pmos_slvt nfin=32 l=21n
Rpa1  vdd   spa1  {20k*rscale}
Rpa2  vdd   spa2  {20k*rscale}
Vidac idacl idac  0

* cp sink reference
Nnd   ioffl ioffl 0     0     nmos_lvt nfin=8 l=21n
Vioff ioff  ioffl 0

* Sensor diode
Nsd   isenl isenl 0     0     nmos_lvt nfin=2 l=42n
Visen isen  isenl 0

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------

.control
op
let icp_ua = i(vicp)*1e6
let ioff_ua = i(vioff)*1e6
let idac_ua = i(vidac)*1e6
let isen_ua = i(visen)*1e6
let ratio = i(vicp)/i(vidac)
let supply_uw = -i(vdd)*v(vdd)*1e6
let vicp = v(icp)
let vidac = v(idac)
let vioff = v(ioff)
let visen = v(isen)
echo "icp_ua = $&icp_ua"
echo "ioff_ua = $&ioff_ua"
echo "idac_ua = $&idac_ua"
echo "isen_ua = $&isen_ua"
echo "icp_to_idac = $&ratio"
echo "icp_v = $&vicp"
echo "ioff_v = $&vioff"
echo "idac_v = $&vidac"
echo "isen_v = $&visen"
echo "supply_uw = $&supply_uw"
.endc

.end
