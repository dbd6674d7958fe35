* --------------------------------------------------------------------------
* div.sp           Behavioural divider for loop bring-up
* --------------------------------------------------------------------------
* The counter lives in the logic's d_cosim library (loop_logic_div), which
* reads the ring and drives the taps through the global nodes below.

.global behav_clk behav_div behav_win behav_smp

.subckt div vdd vss clk m0 m1 m2 m3 div win smp
Rclk clk behav_clk 1
Rdiv behav_div div 1
Rwin behav_win win 1
Rsmp behav_smp smp 1
.ends div
