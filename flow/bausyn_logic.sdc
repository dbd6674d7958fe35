# ---------------------------------------------------------------------------
# bausyn_logic.sdc  Timing constraints of the synthesiser logic
# ---------------------------------------------------------------------------
# ASAP7 units: ps and fF.

current_design bausyn_logic

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
# win and smp are the divider's taps, counted in VCO periods (ticks) from E,
# the rising edge of win. The divider bench runs the chain up to 11 GHz at
# the fast corner, the top of band search, so a tick is taken as 90 ps at
# both corners, and the divider cycle as the shortest modulus, 19 ticks.

set tick         90
set modulus_min  19
set div_period   [expr {$modulus_min * $tick}]
set ref_period   4000
set apb_period   10000

create_clock -name win -period $div_period -waveform [list 0 [expr {4 * $tick}]] [get_ports win]
create_clock -name smp -period $div_period -waveform [list [expr {8 * $tick}] [expr {12 * $tick}]] [get_ports smp]
create_clock -name refclk -period $ref_period [get_ports refclk]
create_clock -name pclk   -period $apb_period [get_ports pclk]

set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold  5  [all_clocks]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Drive and load
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# ---------------------------------------------------------------------------
# Analog interface
# ---------------------------------------------------------------------------
# The sensor's comparator resolves within two ticks of smp, and the logic
# reads it at the next E.
set_input_delay -clock smp -max [expr {2 * $tick}] [get_ports bit_in]
set_input_delay -clock smp -min 0                  [get_ports bit_in]

# Each cell of the chain reads its modulus bit from tick 15 on.
set_output_delay -clock win -max [expr {$div_period - 15 * $tick}] [get_ports {m[*]}]
set_output_delay -clock win -min 0                                  [get_ports {m[*]}]

# The chop sign must settle before the sensor samples at tick 8.
set_output_delay -clock win -max [expr {$div_period - 8 * $tick}] [get_ports chop]
set_output_delay -clock win -min 0                                 [get_ports chop]

# The DAC inputs change at smp and must settle before the next window opens.
set dac_ports [get_ports {th[*] bn[*] gain[*]}]
set_output_delay -clock smp -max [expr {8 * $tick}] $dac_ports
set_output_delay -clock smp -min 0                  $dac_ports

set_output_delay -clock win -max [expr {0.3 * $div_period}] [get_ports {cal_done cal_fail cal_idle}]
set_output_delay -clock win -min 0                          [get_ports {cal_done cal_fail cal_idle}]

# The detector enable and the preset leave at the falling REF edge and must
# settle 1 ns before the rising edge that follows.
set_output_delay -clock refclk -max 1000 [get_ports {pfd_en preset}]
set_output_delay -clock refclk -min 0    [get_ports {pfd_en preset}]

set ref_outputs [get_ports {band[*] lock ready sensor_hold}]
set_output_delay -clock refclk -max [expr {0.3 * $ref_period}] $ref_outputs
set_output_delay -clock refclk -min 0                          $ref_outputs

# ---------------------------------------------------------------------------
# APB
# ---------------------------------------------------------------------------

set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock pclk -max [expr {0.3 * $apb_period}] $apb_inputs
set_input_delay -clock pclk -min 0                          $apb_inputs

set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_output_delay -clock pclk -max [expr {0.3 * $apb_period}] $apb_outputs
set_output_delay -clock pclk -min 0                          $apb_outputs

# ---------------------------------------------------------------------------
# Exceptions
# ---------------------------------------------------------------------------
# rst_n is asserted asynchronously and released through a synchroniser in
# each domain, whose own recovery and removal checks are timed.
set_false_path -from [get_ports rst_n]

# Crossings between the three domains go through toggle handshakes and
# two-flop synchronisers, so only their delay is bounded, by one divider
# cycle, and their hold is not checked.
foreach from {refclk pclk {win smp}} {
  foreach to {refclk pclk {win smp}} {
    if {$from eq $to} continue
    set_max_delay $div_period -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  }
}
