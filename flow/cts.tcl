# Clock tree step of the flow
# The synthesized netlist brings its own clock buffer, and the routed netlist
# must stay the simulated one, so CTS is shown no clock and adds no buffer.
# post_cts.tcl puts the clock back for the steps after it.
source [file join [file dirname [info script]] padding.tcl]
delete_clock [all_clocks]
