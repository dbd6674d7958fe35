* --------------------------------------------------------------------------
* lf.sp            Loop filter for loop bring-up
* --------------------------------------------------------------------------

.subckt lf vctrl v1 vss
R1 vctrl v1 {3.85k*rscale}
C1 v1 vss {16.5p*cscale}
C2 vctrl vss {1.1p*cscale}
.ends lf
