# icefall_sense_rx on the link controller's clock: 50 MHz, all ports in the VDDL (1.2 V) domain.
# Read by every OpenROAD step of the flow, and again after the clock tree (post_cts.tcl). Units
# are the Liberty's: ns and pF.

# The first "set clk_period" line is also what the platform hands to yosys-abc as its target.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
# Jitter and skew reserve: 0.2 ns against setup, 0.05 ns against hold.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation: 5 % early and late on cells and nets, at every corner.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The controller's side: each input driven by a buf_4, each output loading 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
# The Liberty's fanout limit, on every net, clocks too.
set_max_fanout 8 [current_design]

# Port budgets count from the mean clock arrival at the registers: '-clock clk' before the
# tree; once ::clock_tree_built is 1 (post_cts.tcl), also a -reference_pin at the register
# nearest the mean, at every corner ('signoff help timing').
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Synchronous inputs from the controller's registers: 4 ns (a fifth of the period) of the
# controller's clock-to-output and wiring at the latest, 0.1 ns at the earliest. rst_n is
# among them: its assertion is asynchronous, but the controller releases it on its clock, so
# the flops' recovery and removal are checked against it.
set sync_inputs [get_ports {rst_n filt_len_i[*] clr_rise_i clr_fall_i irq_mask_i[*]}]
set_input_delay {*}$outside -max 4.0 $sync_inputs
set_input_delay {*}$outside -min 0.1 $sync_inputs

# Outputs into the controller's registers: 4 ns of its wiring and setup, 0 of its hold.
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# sense_i is the comparator's flag through its standard-cell input: asynchronous to clk, it
# gets no input delay. Its only load is the first synchroniser flop (sync_q[0]). Exception,
# chosen in place of a full false path: the path from the pin keeps a bound of 2 ns, measured
# without clock latency, so the wire to that flop stays short; hold is not checked on it, as
# the flag has no phase relation to clk.
set_max_delay -ignore_clock_latency 2.0 -from [get_ports sense_i]
# Exception: no hold check from the asynchronous flag (see above).
set_false_path -hold -from [get_ports sense_i]
