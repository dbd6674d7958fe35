* --------------------------------------------------------------------------
* lf.sp            Second-order passive loop filter
* --------------------------------------------------------------------------

.subckt lf vctrl v1 vss
.ends lf
