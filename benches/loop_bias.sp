* bausyn bias preset of the loop runs

* --------------------------------------------------------------------------
* Run values
* --------------------------------------------------------------------------
* loop.sh writes loop_values.spice: the corner header, the cells bias, cp,
* dac, lf, preset, vco and sensor, spice/behav/idle.sp for the divider,
* detector and buffer, spice/bausyn.sp, and .param lines that override the
* defaults.
*
* Started from uic, bias, pump, DAC and sensor take 40 to 400 ns to settle,
* and the ring's reference longer. The loop runs start those nodes from the
* operating point printed here, with the preset holding vctrl and v1 and the
* logic's outputs at their values after reset.

.param band=8 gain_code=128
.include loop_values.spice

Vsupply  vdd      0        {vdd}
Iref     0        iref     20u
Cload    clkout   0        20f
Xpll     vdd 0 refclk iref en clkout m0 m1 m2 m3
+        th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+        th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+        bn0 bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+        band0 band1 band2 band3 chop win smp bit hold pre bausyn

Vrefclk  refclk   0        0
Ven      en       0        0
Vhold    hold     0        {vdd}
Vpre     pre      0        {vdd}

* The sensor's output latch starts reset, as in the fit decks, since at its
* balanced point it would stop ngspice at its first decision. bit has no .ic
* and starts at 0 V in the runs, as here.
Vbit     bit      0        0

* Mid-scale word as after reset (cells 0 to 15), modulus inputs low
Vm3    m3    0  0
Vm2    m2    0  0
Vm1    m1    0  0
Vm0    m0    0  0
Vth30  th30  0  0
Vth29  th29  0  0
Vth28  th28  0  0
Vth27  th27  0  0
Vth26  th26  0  0
Vth25  th25  0  0
Vth24  th24  0  0
Vth23  th23  0  0
Vth22  th22  0  0
Vth21  th21  0  0
Vth20  th20  0  0
Vth19  th19  0  0
Vth18  th18  0  0
Vth17  th17  0  0
Vth16  th16  0  0
Vth15  th15  0  {vdd}
Vth14  th14  0  {vdd}
Vth13  th13  0  {vdd}
Vth12  th12  0  {vdd}
Vth11  th11  0  {vdd}
Vth10  th10  0  {vdd}
Vth9   th9   0  {vdd}
Vth8   th8   0  {vdd}
Vth7   th7   0  {vdd}
Vth6   th6   0  {vdd}
Vth5   th5   0  {vdd}
Vth4   th4   0  {vdd}
Vth3   th3   0  {vdd}
Vth2   th2   0  {vdd}
Vth1   th1   0  {vdd}
Vth0   th0   0  {vdd}
Vbn2   bn2   0  0
Vbn1   bn1   0  0
Vbn0   bn0   0  0
Vchop  chop  0  0

* Band and gain presets
Vband3  band3  0  {vdd * (floor(band / 8) - 2 * floor(band / 16))}
Vband2  band2  0  {vdd * (floor(band / 4) - 2 * floor(band / 8))}
Vband1  band1  0  {vdd * (floor(band / 2) - 2 * floor(band / 4))}
Vband0  band0  0  {vdd * (band - 2 * floor(band / 2))}
Vgain7  gain7  0  {vdd * (floor(gain_code / 128) - 2 * floor(gain_code / 256))}
Vgain6  gain6  0  {vdd * (floor(gain_code / 64) - 2 * floor(gain_code / 128))}
Vgain5  gain5  0  {vdd * (floor(gain_code / 32) - 2 * floor(gain_code / 64))}
Vgain4  gain4  0  {vdd * (floor(gain_code / 16) - 2 * floor(gain_code / 32))}
Vgain3  gain3  0  {vdd * (floor(gain_code / 8) - 2 * floor(gain_code / 16))}
Vgain2  gain2  0  {vdd * (floor(gain_code / 4) - 2 * floor(gain_code / 8))}
Vgain1  gain1  0  {vdd * (floor(gain_code / 2) - 2 * floor(gain_code / 4))}
Vgain0  gain0  0  {vdd * (gain_code - 2 * floor(gain_code / 2))}

.control
op
print all
.endc
.end
