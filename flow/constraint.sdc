# kash_sequencer at the tester's 10 MHz

current_design kash_sequencer

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# tester pins
# The 50 Ohm source adds under a picosecond, so only the tester's 5 ns edges
# are given. strobe and done drive the near end of the tester's line and its
# probe, taken as 1 pF.
set_input_transition 5.0 [all_inputs]
set_load 1.0 [get_ports {strobe done}]

# on-chip loads
# Gate capacitance from the schematics (8.3 fF/um2 and 0.25 fF/um of overlap
# a side) plus 10 fF of wire: one 1/0.5 switch on each load select, the 0.42/4
# series switch, the transmission gate and its inverter on each mux select,
# and the enable devices of test_buffer on buf_en.
set_load 0.015 [get_ports {sel_075 sel_150 sel_300}]
set_load 0.027 [get_ports {sel_out sel_mid}]
set_load 0.019 [get_ports buf_en]

# The tester moves start half a clock after the rising edge, within 10 ns,
# and compares the outputs 20 ns ahead of the next rising edge.
set_input_delay -clock clk -max 60 [get_ports start]
set_input_delay -clock clk -min 40 [get_ports start]
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# rst_n asserts the reset synchronizer's flops at any time and is released
# through them, so no path from the pin is timed.
set_false_path -from [get_ports rst_n]
