# kash_sequencer at the tester's 10 MHz

current_design kash_sequencer

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

# tester pins
# The 50 Ohm source adds under a picosecond on these pins, so only its 5 ns
# edges are given. Each output drives the near end of the tester's line and
# its probe, taken as 1 pF.
set_input_transition 5.0 [all_inputs]
set_load 1.0 $outputs

# The tester moves rst_n and start half a clock after the rising edge, within
# 10 ns, and compares the outputs 20 ns ahead of the next rising edge.
set_input_delay -clock clk -max 60 $inputs
set_input_delay -clock clk -min 40 $inputs
set_output_delay -clock clk -max 20 $outputs
set_output_delay -clock clk -min 0 $outputs
