Filter fit: R, C1 and C2 as the netlist gives them at the corner
* --------------------------------------------------------------------------
* fit_filter.sp    Loop filter values for the loop model
* --------------------------------------------------------------------------

.include fit.inc

Vctrl     vctrl  0      0.325
Xlf       vctrl  v1     0      lf

.control
set noaskquit
op

* Values with rscale and cscale applied, wire loads of both nets added
let r  = @r.xlf.rz[resistance]
let c1 = @c.xlf.c1[capacitance] + @c.xlf.cw1[capacitance]
let c2 = @c.xlf.c2[capacitance] + @c.xlf.cwv[capacitance]
if r <= 0 | c1 <= 0 | c2 <= 0
  echo "error: the filter has no positive R, C1 or C2"
  quit 1
end
echo "r_ohm = $&r"
echo "c1_f = $&c1"
echo "c2_f = $&c2"
.endc

.end
