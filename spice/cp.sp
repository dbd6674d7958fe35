* --------------------------------------------------------------------------
* cp.sp            Charge pump with class-A offset sink
* --------------------------------------------------------------------------

.subckt cp vdd vss up dn win icp ioff vctrl

* --------------------------------------------------------------------------
* UP source
* --------------------------------------------------------------------------
* Bias sinks 30 uA out of icp. The source is switched at its gate, so it is
* the only device between vdd and vctrl, and at 0.665 V it still gives 90 %
* of its current at vctrl = 0.48 V. Source and diode are split into
* instances, each with 35 mV of degeneration, to average their threshold
* offsets, and 42 nm lengths halve the output conductance of 21 nm ones.

Npd1  icp   icp   spd1  vdd  pmos_lvt nfin=8 l=42n     $ 1.25 uA a fin, as the source
Npd2  icp   icp   spd2  vdd  pmos_lvt nfin=8 l=42n     $ 1.25 uA a fin, as the source
Npd3  icp   icp   spd3  vdd  pmos_lvt nfin=8 l=42n     $ 1.25 uA a fin, as the source
Rpd1  vdd   spd1  {3.5k*rscale}
Rpd2  vdd   spd2  {3.5k*rscale}
Rpd3  vdd   spd3  {3.5k*rscale}

* Holds icp against the gate charge dumped at every UP edge
Chp   vdd   icp   {2p*cscale}

Npu1  vctrl gup   spu1  vdd  pmos_lvt nfin=40 l=42n    $ 50 uA, weak inversion for headroom
Npu2  vctrl gup   spu2  vdd  pmos_lvt nfin=40 l=42n    $ 50 uA, weak inversion for headroom
Npu3  vctrl gup   spu3  vdd  pmos_lvt nfin=40 l=42n    $ 50 uA, weak inversion for headroom
Npu4  vctrl gup   spu4  vdd  pmos_lvt nfin=40 l=42n    $ 50 uA, weak inversion for headroom
Rpu1  vdd   spu1  {700*rscale}
Rpu2  vdd   spu2  {700*rscale}
Rpu3  vdd   spu3  {700*rscale}
Rpu4  vdd   spu4  {700*rscale}

* Gate switch
Nuon  icp   up    gup   vss  nmos_slvt nfin=12 l=21n   $ UP at full current in 70 ps
Nuoff gup   up    vdd   vdd  pmos_lvt nfin=4 l=21n     $ UP off within 40 ps

* --------------------------------------------------------------------------
* Sinks
* --------------------------------------------------------------------------
* Bias sources 20 uA into ioff, which sets DN to 200 uA and the class-A
* offset to 50 uA.

Nnd   ioff  ioff  vss   vss  nmos_lvt nfin=8 l=21n     $ 2.5 uA a fin, as the sinks
Chn   ioff  vss   {1p*cscale}

* DN sink
Ndsw  vctrl dn    xdn   vss  nmos_slvt nfin=32 l=21n   $ 0.9 fF on dn, 45 mV at 0.2 V
Ndcs  xdn   ioff  vss   vss  nmos_lvt nfin=80 l=21n    $ 200 uA at 2.5 uA a fin

* Class-A offset sink, on for the window
Nosw  vctrl win   xoff  vss  nmos_slvt nfin=16 l=21n   $ 0.5 fF on win, 25 mV at 0.2 V
Nocs  xoff  ioff  vss   vss  nmos_lvt nfin=20 l=21n    $ 50 uA at 2.5 uA a fin

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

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
