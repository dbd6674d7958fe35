* --------------------------------------------------------------------------
* idle.sp          Idle divider, detector and buffer for the bias preset
* --------------------------------------------------------------------------

* Dynamic blocks have no DC solution, so the operating point that starts
* the loop runs takes these in their place. smp is held high, where the
* sensor's comparator sits precharged. With smp low its latch would sit at
* its balanced point, which ngspice cannot leave in the runs.

.subckt div vdd vss clk m0 m1 m2 m3 div win smp
Rdiv   div  vss  10k
Rwin   win  vss  10k
Rsmp   smp  vdd  10k
.ends div

.subckt pfd vdd vss ref div en up dn
Rup    up   vss  10k
Rdn    dn   vss  10k
.ends pfd

.subckt buf vdd vss in out
Rout   out  vss  10k
.ends buf
