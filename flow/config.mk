# kash_sequencer on sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kash_sequencer
export DESIGN_NICKNAME = kash_sequencer
export PLATFORM = sky130hd

# The flow places and routes the netlist of rtl/synth.tcl, the one that the
# testbench and the system testbench simulate, and synthesizes nothing itself.
export SYNTH_NETLIST_FILES = $(abspath $(FLOW_DIR)../build/kash_sequencer.v)
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# tie cell padding, and no clock tree (cts.tcl)
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)cts.tcl
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)padding.tcl

# Port buffers, timing-driven placement and the timing repairs after
# placement are off, and the netlist leaves repair_design nothing to fix, so
# the routed netlist keeps the simulated cells. run_flow.py checks that it does.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_REPAIR_TIE_FANOUT = 1

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
