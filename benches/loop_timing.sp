* bausyn divider timing ahead of the transistor run, ring and divider with the logic

* --------------------------------------------------------------------------
* Run values
* --------------------------------------------------------------------------
* loop.sh writes loop_values.spice: the corner header, the cells, the model
* logic (d_cosim of benches/loop_logic.sv) and the .param lines that override
* the defaults below. loop_ic.spice holds the ring's operating point, and
* vstart is vctrl at the operating point, where the preset holds it.
*
* The transistor run's REF edges are placed against its DIV edges, which
* come from the ring and the divider alone while the loop is open. This run
* repeats that open stretch with nothing else, at half the cost, since the
* filter is held until the loop closes.

.param vstart=0.311 vbias_start=0.17 band=8 gain_code=128 release=0.2n
.param tstop=25n tmax=3.5p hold_conductance=1 bias_hold=1n bias_ramp=1n
.include loop_values.spice

* Same hierarchy as the PLL top, so the operating point applies unchanged
.subckt pll_timing vdd vss m0 m1 m2 m3 band0 band1 band2 band3 clkout win smp vstart_src
Rctrl   vstart_src  vctrl  100
Cctrl   vctrl       vss    {1.1p * cscale}
Xvco    vdd vss vctrl band0 band1 band2 band3 ring vco
Xbuf    vdd vss ring clkout buf
Xdiv    vdd vss ring m0 m1 m2 m3 div win smp div
.ends pll_timing

Vsupply  vdd      0        {vdd}
Vstart   vstart_src  0      {vstart}
Cload    clkout   0        20f
Xpll     vdd 0 m0 m1 m2 m3 band0 band1 band2 band3 clkout win smp vstart_src pll_timing

* Loop open: REF low, no sensor
Vref     refclk   0        0
Rbit     bit      0        1k

* Ring bias held through the start, as in the transistor run
Bholdvb  xpll.xvco.vbias  0  I = {hold_conductance} * (v(xpll.xvco.vbias) - {vbias_start})
+        * max(0, min(1, ({bias_hold} + {bias_ramp} - time) / {bias_ramp}))

* --------------------------------------------------------------------------
* Logic in d_cosim
* --------------------------------------------------------------------------
.include loop_io.sp

Ataps    [win smp] [win_d smp_d] bridge_in
Alogic   [win_d smp_d bit_d reset_d ref_d bp3_d bp2_d bp1_d bp0_d gp7_d gp6_d gp5_d gp4_d gp3_d gp2_d gp1_d gp0_d]
+        [preset_d m3_d m2_d m1_d m0_d
+         th30_d th29_d th28_d th27_d th26_d th25_d th24_d th23_d th22_d th21_d th20_d th19_d th18_d th17_d th16_d
+         th15_d th14_d th13_d th12_d th11_d th10_d th9_d th8_d th7_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d
+         bn2_d bn1_d bn0_d gain7_d gain6_d gain5_d gain4_d gain3_d gain2_d gain1_d gain0_d
+         band3_d band2_d band1_d band0_d chop_d pfd_en_d sensor_hold_d lock_d]
+        logic

* --------------------------------------------------------------------------
* Start and run
* --------------------------------------------------------------------------
.ic v(xpll.vctrl)={vstart}
.include loop_ic.spice
.options method=trap abstol=1e-13
.tran 1p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata timing.data v(xpll.div) v(win) v(xpll.ring)
eprvcd m3_d m2_d m1_d m0_d pfd_en_d > timing.vcd
rusage totiter traniter tranpoints tranaccept tranrejected
* Without quit, ngspice -b runs the .tran a second time after this section
quit
.endc
.end
