* --------------------------------------------------------------------------
* cp.sp            Charge pump with class-A offset sink
* --------------------------------------------------------------------------

.subckt cp vdd vss up dn win icp ioff vctrl
.ends cp
