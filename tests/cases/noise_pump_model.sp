* --------------------------------------------------------------------------
* noise_pump_model.sp  Pump, DAC and bias of known noise for the noise test
* --------------------------------------------------------------------------
* Each source is a diode that a behavioural source biases while its input is
* high, so it carries shot noise 2qI and flicker kf I/f only while it is on.
* Every source has its own kf, so a swap of two runs shows.

.param kf_up     = 1e-12
.param kf_dn     = 3e-12
.param kf_offset = 5e-13
.param kf_dac    = 2e-12

.model dup     d (is=1e-15 n=1 kf={kf_up}     af=1)
.model ddn     d (is=1e-15 n=1 kf={kf_dn}     af=1)
.model doffset d (is=1e-15 n=1 kf={kf_offset} af=1)
.model ddac    d (is=1e-15 n=1 kf={kf_dac}    af=1)

* --------------------------------------------------------------------------
* Bias stand-in
* --------------------------------------------------------------------------

.subckt bias vdd vss iref icp ioff idac isen
Riref iref   vss    10k
Ricp  icp    vss    1g
Rioff ioff   vss    1g
Ridac idac   vss    1g
Risen isen   vss    10k
.ends bias

* --------------------------------------------------------------------------
* Pump stand-in: UP and DN about 150 uA, offset about 30 uA
* --------------------------------------------------------------------------

.subckt cp vdd vss up dn win icp ioff vctrl
Bup   aup    vss    v = V(up) > 0.35 ? V(vctrl) + 0.67 : V(vctrl)
Dup   aup    vctrl  dup
Bdn   adn    vss    v = V(dn) > 0.35 ? V(vctrl) - 0.67 : V(vctrl)
Ddn   vctrl  adn    ddn
Boff  aoff   vss    v = V(win) > 0.35 ? V(vctrl) - 0.63 : V(vctrl)
Doff  vctrl  aoff   doffset
.ends cp

* --------------------------------------------------------------------------
* DAC stand-in: about 70 uA in the window while th0 is high
* --------------------------------------------------------------------------

.subckt dac vdd vss win th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12
+ th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27
+ th28 th29 th30 bn0 bn1 bn2 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ idac vctrl
Bdac  adac   vss    v = V(win) > 0.35 && V(th0) > 0.35 ? V(vctrl) - 0.65 : V(vctrl)
Ddac  vctrl  adac   ddac
.ends dac
