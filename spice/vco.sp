* --------------------------------------------------------------------------
* vco.sp           Three-stage current-fed ring oscillator
* --------------------------------------------------------------------------

.subckt vco vdd vss vctrl band0 band1 band2 band3 out
.ends vco
