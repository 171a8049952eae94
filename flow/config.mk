# kash_sequencer on sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kash_sequencer
export DESIGN_NICKNAME = kash_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/kash_sequencer.sv)
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the binary state code of rtl/synth.tcl, so the flow times the same
# registers as the transistor netlist.
export SYNTH_ARGS = -nofsm

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# tie cell padding
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)padding.tcl

# repair corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1

# Hold is repaired to 0.25 ns. At 0.1 ns a reset removal check kept 84 ps at
# the fast corner once the 5% derate was applied.
export HOLD_SLACK_MARGIN = 0.25
