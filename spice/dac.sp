* --------------------------------------------------------------------------
* dac.sp           Spur-cancellation current DAC with gain trim
* --------------------------------------------------------------------------

.subckt dac vdd vss win th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12
+ th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27
+ th28 th29 th30 bn0 bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ idac vctrl
.ends dac
