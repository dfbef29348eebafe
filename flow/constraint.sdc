# icefall_sense_rx timing constraints

# clock, 50 MHz
# The first "set clk_period" line is also the target that the platform hands to yosys-abc.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, 5 % at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive, load and fanout
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# port budgets from the mean clock arrival
# Before the tree this is '-clock clk'; once ::clock_tree_built is 1 (post_cts.tcl) it adds a
# -reference_pin at the register nearest the mean, at every corner.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# synchronous inputs, 4 ns late and 0.1 ns early
# rst_n is among them, since the controller releases it on its clock and the flops' recovery
# and removal are checked against it.
set sync_inputs [get_ports {rst_n filt_len_i[*] clr_rise_i clr_fall_i irq_mask_i[*]}]
set_input_delay {*}$outside -max 4.0 $sync_inputs
set_input_delay {*}$outside -min 0.1 $sync_inputs

# outputs, 4 ns of the controller's wiring and setup
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# asynchronous flag
# sense_i has no phase relation to clk, so it gets no input delay and no hold check. In place
# of a full false path its path to the first synchroniser flop keeps a 2 ns bound, without clock
# latency, so that the wire stays short.
set_max_delay -ignore_clock_latency 2.0 -from [get_ports sense_i]
set_false_path -hold -from [get_ports sense_i]
