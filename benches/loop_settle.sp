* bausyn settling run, behavioural ring and divider, other blocks on transistors

* --------------------------------------------------------------------------
* Run values
* --------------------------------------------------------------------------
* loop.sh writes loop_values.spice into the run folder: the corner header,
* the cells with spice/behav/vco.sp and div.sp in place of the ring and the
* divider, spice/bausyn.sp, the models ring_model (d_osc of the preset band),
* logic (d_cosim of benches/loop_logic_osc.sv) and tap_div, tap_win and
* tap_smp (the fitted tap delays), and the .param lines that override the
* defaults below. loop_ic.spice holds the operating point of the start.

.param band=8 gain_code=128 release=0.2n ref_first=3.3n ref_on=1
.param tstop=540n tmax=50p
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
* Logic with the behavioural divider, in d_cosim
* --------------------------------------------------------------------------
.include loop_io.sp

Alogic   [behav_ring bit_d reset_d ref_d bp3_d bp2_d bp1_d bp0_d gp7_d gp6_d gp5_d gp4_d gp3_d gp2_d gp1_d gp0_d]
+        [preset_d m3_d m2_d m1_d m0_d
+         th30_d th29_d th28_d th27_d th26_d th25_d th24_d th23_d th22_d th21_d th20_d th19_d th18_d th17_d th16_d
+         th15_d th14_d th13_d th12_d th11_d th10_d th9_d th8_d th7_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d
+         bn2_d bn1_d bn0_d gain7_d gain6_d gain5_d gain4_d gain3_d gain2_d gain1_d gain0_d
+         band3_d band2_d band1_d band0_d chop_d pfd_en_d sensor_hold_d lock_d div_d win_d smp_d]
+        logic

* Divider taps, delayed to their fitted times, onto the stand-in's global nodes
Atapdiv  div_d  div_t  tap_div
Atapwin  win_d  win_t  tap_win
Atapsmp  smp_d  smp_t  tap_smp
Ataps    [div_t win_t smp_t] [behav_div behav_win behav_smp] bridge_out

* --------------------------------------------------------------------------
* Start and run
* --------------------------------------------------------------------------
* The detector has no DC solution, so the run starts from uic with the
* operating point of the other blocks, the preset holding vctrl and v1.
* Between edges the step grows to tmax. The default charge tolerance
* (10 fC) hides the 0.15 fF dynamic nodes of the detector and the sensor's
* latch from the step control, and the run then stopped with a collapsed
* step at the detector's reset and at the latch's decision. 1e-18 makes the
* step control follow them. ngspice lowers trtol to 1 in a deck with XSPICE
* devices, and xtrtol=7 restores the default. Against 1e-16 at trtol 1 no
* DIV edge of the run moved by more than a picosecond.
.include loop_ic.spice
.options method=trap abstol=1e-13 chgtol=1e-18 xtrtol=7
.tran 1p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.data v(refclk) v(xpll.div) v(win) v(smp) v(xpll.vctrl) v(xpll.v1) v(en)
eprvcd behav_ring win_d pfd_en_d sensor_hold_d lock_d m3_d m2_d m1_d m0_d band3_d band2_d band1_d band0_d > settle.vcd
rusage totiter traniter tranpoints tranaccept tranrejected
* Without quit, ngspice -b runs the .tran a second time after this section
quit
.endc
.end
