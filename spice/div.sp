* --------------------------------------------------------------------------
* div.sp           TSPC 2/3-chain divider with timing taps
* --------------------------------------------------------------------------

.subckt div vdd vss clk m0 m1 m2 m3 div win smp
.ends div
