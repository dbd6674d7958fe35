* --------------------------------------------------------------------------
* cp.sp            Charge pump with class-A offset sink
* --------------------------------------------------------------------------

.subckt cp vdd vss up dn win icp ioff vctrl

* UP reference diode, 30 uA from bias
Npd1  icp   icp   spd1  vdd  pmos_lvt nfin=8 l=42n
Npd2  icp   icp   spd2  vdd  pmos_lvt nfin=8 l=42n
Npd3  icp   icp   spd3  vdd  pmos_lvt nfin=8 l=42n
Rpd1  vdd   spd1  {3.5k*rscale}
Rpd2  vdd   spd2  {3.5k*rscale}
Rpd3  vdd   spd3  {3.5k*rscale}
Chp   vdd   icp   {2p*cscale}

* UP source, four instances, gate switched
Npu1  vctrl gup   spu1  vdd  pmos_lvt nfin=40 l=42n
Npu2  vctrl gup   spu2  vdd  pmos_lvt nfin=40 l=42n
Npu3  vctrl gup   spu3  vdd  pmos_lvt nfin=40 l=42n
Npu4  vctrl gup   spu4  vdd  pmos_lvt nfin=40 l=42n
Rpu1  vdd   spu1  {700*rscale}
Rpu2  vdd   spu2  {700*rscale}
Rpu3  vdd   spu3  {700*rscale}
Rpu4  vdd   spu4  {700*rscale}
Nuon  icp   up    gup   vss  nmos_slvt nfin=12 l=21n
Nuoff gup   up    vdd   vdd  pmos_lvt nfin=4 l=21n

* Sink reference diode, 20 uA from bias
Nnd   ioff  ioff  vss   vss  nmos_lvt nfin=4 l=21n
Chn   ioff  vss   {1p*cscale}

* DN sink
Ndsw  vctrl dn    xdn   vss  nmos_lvt nfin=16 l=21n
Ndcs  xdn   ioff  vss   vss  nmos_lvt nfin=40 l=21n

* Class-A offset sink
Nosw  vctrl win   xoff  vss  nmos_lvt nfin=4 l=21n
Nocs  xoff  ioff  vss   vss  nmos_lvt nfin=10 l=21n

* Wire loads
Cw1   spd1   vss  {cwire*cscale}
Cw2   spd2   vss  {cwire*cscale}
Cw3   spd3   vss  {cwire*cscale}
Cw4   gup    vss  {cwire*cscale}
Cw5   spu1   vss  {cwire*cscale}
Cw6   spu2   vss  {cwire*cscale}
Cw7   spu3   vss  {cwire*cscale}
Cw8   spu4   vss  {cwire*cscale}
Cw9   xdn    vss  {cwire*cscale}
Cw10  xoff   vss  {cwire*cscale}
Cw11  icp    vss  {cwire*cscale}
Cw12  ioff   vss  {cwire*cscale}
Cw13  vctrl  vss  {cwire*cscale}

.ends cp
