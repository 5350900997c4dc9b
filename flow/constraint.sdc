current_design sequencer

# CLOCK
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
# The load stands for the level shifter and switch gates and the wire across the macro
# to the analog blocks.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# ASYNCHRONOUS INPUTS
# pd, tx_en and g_in change at any phase of clk, so their timing against clk means
# nothing. pd and tx_en go only to synchroniser stages and to the asynchronous set and
# reset pins of the wake and request flip-flops. g_in is loaded on every edge while fast is
# high, so a code caught mid-change is replaced on the next edge. The zero input delay only
# makes the ports startpoints. The max delay then replaces the clock relation with a bound
# on the wire, and hold is not checked.
set asynchronous_inputs [get_ports {pd tx_en g_in[*]}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# ANALOG OUTPUTS
# The outputs drive the level shifters, switches and bias of the analog blocks, which have
# no clock and count their phases in whole cycles. A max delay from the clk pin, latency
# included, keeps every output edge within a fifth of a cycle of its clock edge.
set_max_delay 5.0 -to [all_outputs]
