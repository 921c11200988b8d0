current_design ta_sequencer

# clock
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# synchronous inputs
# rst_n is asserted at any time but released on a clk edge, so its release
# is timed like trim_start, by the recovery and removal checks.
set timed_inputs [get_ports {trim_start rst_n retwist_en retwist_hold changed_clear interval[*] quiet[*]}]
set_input_delay -clock clk -max 2.0 $timed_inputs
set_input_delay -clock clk -min 0.1 $timed_inputs

# arbiter decisions
# a_first and b_first change at any phase of clk and feed only the first
# stage of their two-flop synchronisers. Their wires are held to 2 ns, which
# leaves most of the period for the first stage to settle, and they have no
# hold check.
set arbiter_inputs [get_ports {a_first[*] b_first[*]}]
set_input_delay -clock clk 0.0 $arbiter_inputs
set_max_delay 2.0 -ignore_clock_latency -from $arbiter_inputs
set_false_path -hold -from $arbiter_inputs

# input activity
# inputs_low comes from the input buffer at any phase of clk, like the arbiter lines,
# and is held to 2 ns into the first flop of its synchroniser with no hold check. It
# also clocks edge_flag, which belongs to no clock here, so STA leaves that flop and
# its path into the first flop of the flag's synchroniser untimed.
set activity_input [get_ports inputs_low]
set_input_delay -clock clk 0.0 $activity_input
set_max_delay 2.0 -ignore_clock_latency -from $activity_input
set_false_path -hold -from $activity_input

# outputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
