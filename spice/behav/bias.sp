* --------------------------------------------------------------------------
* bias.sp          Idle bias for loop bring-up
* --------------------------------------------------------------------------

.subckt bias vdd vss iref icp ioff idac isen
Riref iref vss 15k
.ends bias
