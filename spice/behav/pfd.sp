* --------------------------------------------------------------------------
* pfd.sp           Behavioural phase-frequency detector for loop bring-up
* --------------------------------------------------------------------------
* XSPICE flip-flops with a 40 ps reset delay, held in reset while en is low.

.subckt pfd vdd vss ref div en up dn
Ain [ref div en] [dref ddiv den] bridge_in
Aup one dref null reset up_q null dff
Adn one ddiv null reset dn_q null dff
Aand [up_q dn_q] both and_reset
Aoff den enb invert
Aor [both enb] clear or_reset
Ahold clear reset delay_reset
Aone one tie_high
Aout [up_q dn_q] [up dn] bridge_out
.model bridge_in  adc_bridge in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12
.model dff d_dff clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12
.model and_reset d_and rise_delay=10e-12 fall_delay=10e-12
.model invert d_inverter rise_delay=5e-12 fall_delay=5e-12
.model or_reset d_or rise_delay=1e-12 fall_delay=1e-12
.model delay_reset d_buffer rise_delay=30e-12 fall_delay=30e-12
.model tie_high d_pullup
.ends pfd
