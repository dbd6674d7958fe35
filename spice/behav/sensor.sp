* --------------------------------------------------------------------------
* sensor.sp        Idle sensor for loop bring-up
* --------------------------------------------------------------------------
* The loop run is far shorter than one calibration block, so the sensor's
* bit is held low.

.subckt sensor vdd vss vctrl v1 chop smp isen bit
Rbit bit vss 1k
.ends sensor
