* --------------------------------------------------------------------------
* cp.sp            Behavioural charge pump for loop bring-up
* --------------------------------------------------------------------------
* Pump 200 uA, class-A offset 50 uA in the window. The bias ports are unused.

.subckt cp vdd vss up dn win icp ioff vctrl
Bpump vss vctrl I = 200u * (0.5 + 0.5 * tanh(40 * (v(up) - v(vdd) / 2)))
+ - 200u * (0.5 + 0.5 * tanh(40 * (v(dn) - v(vdd) / 2)))
+ - 50u * (0.5 + 0.5 * tanh(40 * (v(win) - v(vdd) / 2)))
.ends cp
