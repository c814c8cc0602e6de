current_design bustac_ctrl

set clk_period 6.25
set io_delay [expr {0.2 * $clk_period}]

# clocks
create_clock -name clk -period $clk_period [get_ports clk]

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
set outputs [get_ports {hit_clear_n stop_en rst_tac smp rd clk_cmp range_q code[*] valid busy}]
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

# hit_q comes from the hit flop in the macro at any time, so it has no input delay. The arm flop
# is its only synchroniser and gets the whole clk period after its edge to resolve. The port's
# delay into that flop, with its setup time, adds to the hit delay that the count budgets, so it
# is held to 1 ns without clock latency. Its path into busy is held to the output budget of the
# other ports.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports hit_q] -to [all_registers -data_pins]
set_max_delay [expr {$clk_period - $io_delay}] -ignore_clock_latency -from [get_ports hit_q] -to [get_ports busy]
set_false_path -hold -from [get_ports hit_q]
