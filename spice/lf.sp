* --------------------------------------------------------------------------
* lf.sp            Second-order passive loop filter
* --------------------------------------------------------------------------

.subckt lf vctrl v1 vss

* Series zero and shunt pole
Rz   vctrl v1   {3.85k*rscale}
C1   v1    vss  {16.5p*cscale}
C2   vctrl vss  {1.1p*cscale}

* Wire loads
Cwv  vctrl vss  {cwire*cscale}
Cw1  v1    vss  {cwire*cscale}

.ends lf
