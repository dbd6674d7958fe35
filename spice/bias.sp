* --------------------------------------------------------------------------
* bias.sp          Bias mirrors from the 20 uA reference
* --------------------------------------------------------------------------

.subckt bias vdd vss iref icp ioff idac isen
.ends bias
