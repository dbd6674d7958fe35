* --------------------------------------------------------------------------
* vco.sp           Ring stand-in of the settling run
* --------------------------------------------------------------------------

.global behav_ring

.subckt vco vdd vss vctrl band0 band1 band2 band3 out

* d_osc integrates the phase from the band's fitted frequency against vctrl
* and drives the behavioural divider in the logic's library. The deck
* defines ring_model for the preset band. The ring output rests low, so the
* buffer holds still and sets no fine time step at the VCO rate.
Aring  vctrl  behav_ring  ring_model
Rout   out    vss         10k

.ends vco
