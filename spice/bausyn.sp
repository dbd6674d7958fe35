* --------------------------------------------------------------------------
* bausyn.sp        Analog top of the PLL, joining the blocks
* --------------------------------------------------------------------------
* The logic's outputs (modulus, DAC word, gain code, band, chop, sensor
* hold, preset) enter as ports, and its clocks (win, smp) and the sensor bit
* leave as ports.

.subckt bausyn vdd vss refclk iref en clkout m0 m1 m2 m3 th0 th1 th2 th3 th4 th5
+ th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21
+ th22 th23 th24 th25 th26 th27 th28 th29 th30 bn0 bn1 bn2 gain0 gain1 gain2
+ gain3 gain4 gain5 gain6 gain7 band0 band1 band2 band3 chop win smp bit hold pre

* Bias and phase detection
Xbias   vdd vss iref icp ioff idac isen bias
Xpfd    vdd vss refclk div en up dn pfd
Xcp     vdd vss up dn wsink icp ioff vctrl cp

* Spur cancellation
Xdac    vdd vss wsink th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12
+ th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27
+ th28 th29 th30 bn0 bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ idac vctrl dac

* Filter and its preset, oscillator and output
Xlf     vctrl v1 vss lf
Xpreset vdd vss iref pre win wsink vctrl v1 preset
Xvco    vdd vss vctrl band0 band1 band2 band3 ring vco
Xbuf    vdd vss ring clkout buf

* Divider and calibration sensor
Xdiv    vdd vss ring m0 m1 m2 m3 div win smp div
Xsensor vdd vss vctrl v1 chop smp isen hold bit sensor
.ends bausyn
