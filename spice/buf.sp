* --------------------------------------------------------------------------
* buf.sp           Output clock buffer
* --------------------------------------------------------------------------

.subckt buf vdd vss in out

* taper of four into 20 fF
Nn1   mid    in     vss    vss   nmos_lvt  nfin=8   l=21n   $ 0.7 fF input, light load on the vco output
Np1   mid    in     vdd    vdd   pmos_lvt  nfin=8   l=21n   $ 0.7 fF input, light load on the vco output
Nn2   out    mid    vss    vss   nmos_lvt  nfin=32  l=21n   $ 12 to 24 ps edges into 20 fF across corners
Np2   out    mid    vdd    vdd   pmos_lvt  nfin=32  l=21n   $ 12 to 24 ps edges into 20 fF across corners

* wire load
Cw1   mid    vss    {cwire*cscale}
Cw2   out    vss    {cwire*cscale}

.ends buf
