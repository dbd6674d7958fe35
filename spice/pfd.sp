* --------------------------------------------------------------------------
* pfd.sp           Tri-state phase-frequency detector
* --------------------------------------------------------------------------

.subckt pfd vdd vss ref div en up dn

* Both flip-flops are dynamic with the data input tied high. A floating node
* holds for at most one reference period, so no keeper is needed, but there
* is no DC solution and decks start the transient with uic.
*
* The reset loop delay, about 40 ps at tt, sets the common width of up and
* dn, so both pump switches turn fully on and there is no dead zone. While
* en is low both flip-flops are held in reset, so the loop is open.

* --------------------------------------------------------------------------
* Up flip-flop, clocked by ref
* --------------------------------------------------------------------------
Nuprst    uppull  rst     vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, precharge has a whole ref low phase
Nupclk    uparm   ref     uppull  vdd  pmos_lvt nfin=1 l=21n   $ minimum, precharge has a whole ref low phase
Nupclr    uparm   rst     vss     vss  nmos_lvt nfin=1 l=21n   $ minimum, clears the arm node within the reset
Nupload   upb     uparm   vdd     vdd  pmos_lvt nfin=1 l=21n   $ minimum, restores upb within the reset
Nupfire   upb     ref     upstack vss  nmos_lvt nfin=1 l=21n   $ minimum, upb falls a few ps after ref
Nupheld   upstack uparm   vss     vss  nmos_lvt nfin=1 l=21n   $ as its series partner
Nupdrvp   up      upb     vdd     vdd  pmos_lvt nfin=1 l=21n   $ 1 fF pump switch gate, about 10 ps edges
Nupdrvn   up      upb     vss     vss  nmos_lvt nfin=1 l=21n   $ 1 fF pump switch gate, about 10 ps edges

* --------------------------------------------------------------------------
* Down flip-flop, clocked by div, a copy of the up side
* --------------------------------------------------------------------------
Ndnrst    dnpull  rst     vdd     vdd  pmos_lvt nfin=1 l=21n   $ as the up side, so both pulses match
Ndnclk    dnarm   div     dnpull  vdd  pmos_lvt nfin=1 l=21n   $ as the up side
Ndnclr    dnarm   rst     vss     vss  nmos_lvt nfin=1 l=21n   $ as the up side
Ndnload   dnb     dnarm   vdd     vdd  pmos_lvt nfin=1 l=21n   $ as the up side
Ndnfire   dnb     div     dnstack vss  nmos_lvt nfin=1 l=21n   $ as the up side
Ndnheld   dnstack dnarm   vss     vss  nmos_lvt nfin=1 l=21n   $ as the up side
Ndndrvp   dn      dnb     vdd     vdd  pmos_lvt nfin=1 l=21n   $ as the up side
Ndndrvn   dn      dnb     vss     vss  nmos_lvt nfin=1 l=21n   $ as the up side

* --------------------------------------------------------------------------
* Reset, two NANDs: rst = up & dn, or en low
* --------------------------------------------------------------------------
Nrstpu    rstb    up      vdd     vdd  pmos_lvt nfin=2 l=21n   $ two fins hold the reset near 60 ps at ss
Nrstpd    rstb    dn      vdd     vdd  pmos_lvt nfin=2 l=21n   $ two fins hold the reset near 60 ps at ss
Nrstnu    rstb    up      rstmid  vss  nmos_lvt nfin=2 l=21n   $ two fins hold the reset near 60 ps at ss
Nrstnd    rstmid  dn      vss     vss  nmos_lvt nfin=2 l=21n   $ two fins hold the reset near 60 ps at ss
Nrstp     rst     rstb    vdd     vdd  pmos_lvt nfin=2 l=21n   $ drives four reset gates quickly
Nrstpe    rst     en      vdd     vdd  pmos_lvt nfin=1 l=21n   $ holds reset while disabled, not timed
Nrstn     rst     rstb    rstmen  vss  nmos_lvt nfin=4 l=21n   $ series fours release as fast as a two-fin inverter
Nrstne    rstmen  en      vss     vss  nmos_lvt nfin=4 l=21n   $ series fours release as fast as a two-fin inverter

* --------------------------------------------------------------------------
* Wire load
* --------------------------------------------------------------------------
Cuppull   uppull   vss  {cwire*cscale}
Cuparm    uparm    vss  {cwire*cscale}
Cupb      upb      vss  {cwire*cscale}
Cupstack  upstack  vss  {cwire*cscale}
Cup       up       vss  {cwire*cscale}
Cdnpull   dnpull   vss  {cwire*cscale}
Cdnarm    dnarm    vss  {cwire*cscale}
Cdnb      dnb      vss  {cwire*cscale}
Cdnstack  dnstack  vss  {cwire*cscale}
Cdn       dn       vss  {cwire*cscale}
Crstb     rstb     vss  {cwire*cscale}
Crstmid   rstmid   vss  {cwire*cscale}
Crst      rst      vss  {cwire*cscale}
Crstmen   rstmen   vss  {cwire*cscale}

.ends pfd
