current_design bustac_ctrl

set clk_period 6.25
set io_delay [expr {0.2 * $clk_period}]

# clocks
create_clock -name clk -period $clk_period [get_ports clk]

# The hit pin clocks the hit flop, so it is given a clock of its own to time that flop and the
# paths that leave it. Hits never come in step with clk, and the crossings are bounded below.
create_clock -name hit -period $clk_period [get_ports hit]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set inputs [get_ports {rst_n range_b cmp_out}]
set outputs [get_ports {ramp_on rst_tac smp rd clk_cmp range_q code[*] valid busy}]
set_input_delay {*}$outside -max $io_delay $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $io_delay $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rst_n asserts at any time but is released in step with clk outside the block, so its
# input delay above gives the recovery and removal checks of the cleared registers.

# range_b changes at any time and passes a two-flop synchroniser, so only its setup
# bound is kept. Buffers added for hold on it would serve nothing.
set_false_path -hold -from [get_ports range_b]

# clk_cmp is timed as an output against clk, which bounds both the clock through the gate and
# the latch that enables it. OpenSTA infers no gating check on the AND gate, and the latch opens
# only while clk is low. The comparator takes clk_cmp as its clock, so no hold bound applies.
set_false_path -hold -to [get_ports clk_cmp]

# crossings
# The hit flop takes its enable and clear from clk registers, and its output is sampled by
# clk registers and gates ramp_on. Each such path is held within half a clk period, without
# clock latency, and is not checked for hold, since the two clocks have no phase relation.
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from [get_clocks clk] -to [get_clocks hit]
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from [get_clocks hit] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks hit]
set_false_path -hold -from [get_clocks hit] -to [get_clocks clk]
