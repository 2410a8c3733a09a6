ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ws_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/ws_gray_counter.sv $(ROOT)/rtl/ws_sync.sv \
                       $(ROOT)/rtl/ws_seq.sv $(ROOT)/rtl/ws_ctrl.sv
export SDC_FILE      = $(ROOT)/flow/constraint.sdc

# The built-in Verilog reader stops at a return inside a function, so slang reads the RTL.
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Left to itself, buffer_ports picks the clock delay buffer clkdlybuf4s15_1 for every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# CORNERS
# Slow is ss at 100 C and 1.60 V, beyond the block's 85 C and 1.62 V. Fast is ff at -40 C and
# 1.95 V, since the kit has no fast view at 1.98 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# TIE CELL SPACING
export PRE_DETAIL_PLACE_TCL = $(ROOT)/flow/padding.tcl
export PRE_CTS_TCL          = $(ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(ROOT)/flow/padding.tcl
