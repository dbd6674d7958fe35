* --------------------------------------------------------------------------
* loop_io.sp       Reset, presets and output bridges of the loop logic
* --------------------------------------------------------------------------
* Included by the loop decks around their own d_cosim instance, which reads
* bit_d, ref_d, reset_d, bp3_d .. bp0_d and gp7_d .. gp0_d and drives
* preset_d, m3_d .. sensor_hold_d. Needs the parameters vdd, release, band
* and gain_code.

* rst_n is driven high at time zero and then low, since the compiled model
* starts with every input at zero and needs a falling edge to reset.
Vreset   reset_src  0  PWL(0 {vdd} 20p {vdd} 40p 0 {release} 0 {release + 20p} {vdd})

* Band and gain presets
Vbp3  bp3  0  {vdd * (floor(band / 8) - 2 * floor(band / 16))}
Vbp2  bp2  0  {vdd * (floor(band / 4) - 2 * floor(band / 8))}
Vbp1  bp1  0  {vdd * (floor(band / 2) - 2 * floor(band / 4))}
Vbp0  bp0  0  {vdd * (band - 2 * floor(band / 2))}
Vgp7  gp7  0  {vdd * (floor(gain_code / 128) - 2 * floor(gain_code / 256))}
Vgp6  gp6  0  {vdd * (floor(gain_code / 64) - 2 * floor(gain_code / 128))}
Vgp5  gp5  0  {vdd * (floor(gain_code / 32) - 2 * floor(gain_code / 64))}
Vgp4  gp4  0  {vdd * (floor(gain_code / 16) - 2 * floor(gain_code / 32))}
Vgp3  gp3  0  {vdd * (floor(gain_code / 8) - 2 * floor(gain_code / 16))}
Vgp2  gp2  0  {vdd * (floor(gain_code / 4) - 2 * floor(gain_code / 8))}
Vgp1  gp1  0  {vdd * (floor(gain_code / 2) - 2 * floor(gain_code / 4))}
Vgp0  gp0  0  {vdd * (gain_code - 2 * floor(gain_code / 2))}

Ain      [bit refclk reset_src bp3 bp2 bp1 bp0 gp7 gp6 gp5 gp4 gp3 gp2 gp1 gp0]
+        [bit_d ref_d reset_d bp3_d bp2_d bp1_d bp0_d gp7_d gp6_d gp5_d gp4_d gp3_d gp2_d gp1_d gp0_d]
+        bridge_in

* Outputs to the blocks, each through 1 kOhm
Aout     [preset_d m3_d m2_d m1_d m0_d
+         th30_d th29_d th28_d th27_d th26_d th25_d th24_d th23_d th22_d th21_d th20_d th19_d th18_d th17_d th16_d
+         th15_d th14_d th13_d th12_d th11_d th10_d th9_d th8_d th7_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d
+         bn2_d bn1_d bn0_d gain7_d gain6_d gain5_d gain4_d gain3_d gain2_d gain1_d gain0_d
+         band3_d band2_d band1_d band0_d chop_d pfd_en_d sensor_hold_d]
+        [pre_o m3_o m2_o m1_o m0_o
+         th30_o th29_o th28_o th27_o th26_o th25_o th24_o th23_o th22_o th21_o th20_o th19_o th18_o th17_o th16_o
+         th15_o th14_o th13_o th12_o th11_o th10_o th9_o th8_o th7_o th6_o th5_o th4_o th3_o th2_o th1_o th0_o
+         bn2_o bn1_o bn0_o gain7_o gain6_o gain5_o gain4_o gain3_o gain2_o gain1_o gain0_o
+         band3_o band2_o band1_o band0_o chop_o en_o hold_o]
+        bridge_out
Rpre   pre_o   pre   1k
Rm3    m3_o    m3    1k
Rm2    m2_o    m2    1k
Rm1    m1_o    m1    1k
Rm0    m0_o    m0    1k
Rth30  th30_o  th30  1k
Rth29  th29_o  th29  1k
Rth28  th28_o  th28  1k
Rth27  th27_o  th27  1k
Rth26  th26_o  th26  1k
Rth25  th25_o  th25  1k
Rth24  th24_o  th24  1k
Rth23  th23_o  th23  1k
Rth22  th22_o  th22  1k
Rth21  th21_o  th21  1k
Rth20  th20_o  th20  1k
Rth19  th19_o  th19  1k
Rth18  th18_o  th18  1k
Rth17  th17_o  th17  1k
Rth16  th16_o  th16  1k
Rth15  th15_o  th15  1k
Rth14  th14_o  th14  1k
Rth13  th13_o  th13  1k
Rth12  th12_o  th12  1k
Rth11  th11_o  th11  1k
Rth10  th10_o  th10  1k
Rth9   th9_o   th9   1k
Rth8   th8_o   th8   1k
Rth7   th7_o   th7   1k
Rth6   th6_o   th6   1k
Rth5   th5_o   th5   1k
Rth4   th4_o   th4   1k
Rth3   th3_o   th3   1k
Rth2   th2_o   th2   1k
Rth1   th1_o   th1   1k
Rth0   th0_o   th0   1k
Rbn2   bn2_o   bn2   1k
Rbn1   bn1_o   bn1   1k
Rbn0   bn0_o   bn0   1k
Rg7    gain7_o gain7 1k
Rg6    gain6_o gain6 1k
Rg5    gain5_o gain5 1k
Rg4    gain4_o gain4 1k
Rg3    gain3_o gain3 1k
Rg2    gain2_o gain2 1k
Rg1    gain1_o gain1 1k
Rg0    gain0_o gain0 1k
Rb3    band3_o band3 1k
Rb2    band2_o band2 1k
Rb1    band1_o band1 1k
Rb0    band0_o band0 1k
Rchop  chop_o  chop  1k
Ren    en_o    en    1k
Rhold  hold_o  hold  1k

.model bridge_in  adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12
