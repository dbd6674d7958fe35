* --------------------------------------------------------------------------
* div.sp           Divider stand-in of the settling run
* --------------------------------------------------------------------------

.global behav_div behav_win behav_smp

.subckt div vdd vss clk m0 m1 m2 m3 div win smp

* The counter lives in the logic's library (benches/loop_logic_osc.sv), and
* the deck bridges its taps onto the global nodes. The series resistors keep
* the ideal bridge sources off the gates they drive, which stopped runs with
* a collapsed time step.
Rdiv   behav_div  div  1k
Rwin   behav_win  win  1k
Rsmp   behav_smp  smp  1k

.ends div
