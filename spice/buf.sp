* --------------------------------------------------------------------------
* buf.sp           Output clock buffer
* --------------------------------------------------------------------------

.subckt buf vdd vss in out
.ends buf
