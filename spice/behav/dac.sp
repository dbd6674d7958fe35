* --------------------------------------------------------------------------
* dac.sp           Behavioural spur-cancellation DAC for loop bring-up
* --------------------------------------------------------------------------
* One LSB is Icp/512 at nominal gain, scaled by 0.6 + 0.8 code/256.

.subckt dac vdd vss win th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ bn0 bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 idac vctrl
Bcode code vss V = 1 * (v(gain0) > v(vdd) / 2) + 2 * (v(gain1) > v(vdd) / 2) + 4 * (v(gain2) > v(vdd) / 2) + 8 * (v(gain3) > v(vdd) / 2) + 16 * (v(gain4) > v(vdd) / 2) + 32 * (v(gain5) > v(vdd) / 2) + 64 * (v(gain6) > v(vdd) / 2) + 128 * (v(gain7) > v(vdd) / 2)
Bword word vss V = 8 * (v(th0) > v(vdd) / 2) + 8 * (v(th1) > v(vdd) / 2) + 8 * (v(th2) > v(vdd) / 2)
+ + 8 * (v(th3) > v(vdd) / 2) + 8 * (v(th4) > v(vdd) / 2) + 8 * (v(th5) > v(vdd) / 2)
+ + 8 * (v(th6) > v(vdd) / 2) + 8 * (v(th7) > v(vdd) / 2) + 8 * (v(th8) > v(vdd) / 2)
+ + 8 * (v(th9) > v(vdd) / 2) + 8 * (v(th10) > v(vdd) / 2) + 8 * (v(th11) > v(vdd) / 2)
+ + 8 * (v(th12) > v(vdd) / 2) + 8 * (v(th13) > v(vdd) / 2) + 8 * (v(th14) > v(vdd) / 2)
+ + 8 * (v(th15) > v(vdd) / 2) + 8 * (v(th16) > v(vdd) / 2) + 8 * (v(th17) > v(vdd) / 2)
+ + 8 * (v(th18) > v(vdd) / 2) + 8 * (v(th19) > v(vdd) / 2) + 8 * (v(th20) > v(vdd) / 2)
+ + 8 * (v(th21) > v(vdd) / 2) + 8 * (v(th22) > v(vdd) / 2) + 8 * (v(th23) > v(vdd) / 2)
+ + 8 * (v(th24) > v(vdd) / 2) + 8 * (v(th25) > v(vdd) / 2) + 8 * (v(th26) > v(vdd) / 2)
+ + 8 * (v(th27) > v(vdd) / 2) + 8 * (v(th28) > v(vdd) / 2) + 8 * (v(th29) > v(vdd) / 2)
+ + 8 * (v(th30) > v(vdd) / 2) + 1 * (v(bn0) > v(vdd) / 2) + 2 * (v(bn1) > v(vdd) / 2)
+ + 4 * (v(bn2) > v(vdd) / 2)
Bsink vctrl vss I = 200u / 512 * (0.6 + 0.8 * v(code) / 256) * v(word)
+ * (0.5 + 0.5 * tanh(40 * (v(win) - v(vdd) / 2)))
.ends dac
