* --------------------------------------------------------------------------
* vco.sp           Behavioural ring oscillator for loop bring-up
* --------------------------------------------------------------------------
* Phase in cycles is integrated on a 1 F capacitor. The band code shifts the
* centre frequency geometrically, as in the transistor ring.

.subckt vco vdd vss vctrl band0 band1 band2 band3 out f8=5.5e9 step=0.06 kvco=2.0e9
Bfreq vss phase I = {f8} * pow(1 + {step}, (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3)) / v(vdd) - 8)
+ + {kvco} * (v(vctrl) - 0.325)
Cphase phase vss 1
Bout out vss V = v(vdd) * (0.5 + 0.5 * tanh(8 * sin(6.283185307 * v(phase))))
.ends vco
