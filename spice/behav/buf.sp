* --------------------------------------------------------------------------
* buf.sp           Behavioural output buffer for loop bring-up
* --------------------------------------------------------------------------

.subckt buf vdd vss in out
Bout drive vss V = v(vdd) * (0.5 + 0.5 * tanh(20 * (v(in) - v(vdd) / 2)))
Rout drive out 100
.ends buf
