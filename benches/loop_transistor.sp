* bausyn transistor run, every block on transistors

* --------------------------------------------------------------------------
* Run values
* --------------------------------------------------------------------------
* loop.sh writes loop_values.spice into the run folder: the corner header,
* the cells, spice/bausyn.sp, the model logic (d_cosim of
* benches/loop_logic.sv) and the .param lines that override the defaults
* below. loop_ic.spice holds the operating point of the start. The supply
* current is averaged from power_from to power_to.

.param vbias_start=0.17 band=8 gain_code=128 release=0.2n ref_first=3.3n ref_on=1
.param tstop=70n tmax=3.5p hold_conductance=1 power_from=20n power_to=68n
.param bias_hold=1n bias_ramp=1n
.include loop_values.spice

.param ref_delay={ref_first - 4n * floor(ref_first / 4n)}

* --------------------------------------------------------------------------
* PLL, supply and load
* --------------------------------------------------------------------------
Vsupply  vdd      0        {vdd}
Iref     0        iref     20u
Cload    clkout   0        20f
Xpll     vdd 0 refclk iref en clkout m0 m1 m2 m3
+        th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+        th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+        bn0 bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+        band0 band1 band2 band3 chop win smp bit hold pre bausyn

* REF with real edges (ref_on = 0 holds it low)
Vref     ref_src  0        PULSE(0 {vdd * ref_on} {ref_delay} 20p 20p 1.98n 4n)
Rref     ref_src  refclk   100

* --------------------------------------------------------------------------
* Ring bias held through the start
* --------------------------------------------------------------------------
* uic starts the devices' internal nodes at 0 V, which .ic cannot reach, and
* the charge they draw in the first picoseconds would stay on vbias for the
* finger filter's 2 us. The hold keeps vbias at its operating point until
* bias_hold and lets go over bias_ramp, long before the first compared edge.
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
* The divider and detector have no DC solution, so the run starts from uic
* with the operating point of the other blocks, the preset holding vctrl
* and v1. The ring and its level restore start from zero and oscillate at
* once. The step is held short by tmax (50 or 100 steps a VCO period), so
* the default charge tolerance serves.
.include loop_ic.spice
.options method=trap abstol=1e-13
.tran 1p {tstop} 0 {tmax} uic
.meas tran supply_current avg i(vsupply) from={power_from} to={power_to}

.control
set wr_singlescale
set wr_vecnames
run
wrdata transistor.data v(refclk) v(xpll.div) v(win) v(smp) v(xpll.ring) v(clkout) v(xpll.vctrl) v(xpll.v1) v(en)
eprvcd pfd_en_d sensor_hold_d lock_d m3_d m2_d m1_d m0_d th30_d th29_d th28_d th27_d th26_d th25_d th24_d th23_d th22_d th21_d th20_d th19_d th18_d th17_d th16_d th15_d th14_d th13_d th12_d th11_d th10_d th9_d th8_d th7_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d bn2_d bn1_d bn0_d band3_d band2_d band1_d band0_d > transistor.vcd
rusage totiter traniter tranpoints tranaccept tranrejected
* Without quit, ngspice -b runs the .tran a second time after this section
quit
.endc
.end
