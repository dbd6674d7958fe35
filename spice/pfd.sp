* --------------------------------------------------------------------------
* pfd.sp           Tri-state phase-frequency detector
* --------------------------------------------------------------------------

.subckt pfd vdd vss ref div up dn
.ends pfd
