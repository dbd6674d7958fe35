* --------------------------------------------------------------------------
* sensor.sp        Chopped charge sensor with delta-sigma stage
* --------------------------------------------------------------------------

.subckt sensor vdd vss vctrl v1 chop smp isen bit
.ends sensor
