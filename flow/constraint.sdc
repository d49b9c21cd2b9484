# Sequencer constraints

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 20 [current_design]

# Asynchronous inputs
# en clears every flop and range feeds ready, and both are synchronised in two
# flops before the state machine acts on them. Their paths get a bound in place
# of a setup check, and no hold check.
set asynchronous [get_ports {en range}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Controls to the analog blocks
# Their loads have no clock, so each output only has to settle within 10 ns.
set_output_delay 0 -clock clk [all_outputs]
set_max_delay 10 -to [all_outputs]
