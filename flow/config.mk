LAZOSC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LAZOSC_ROOT := $(abspath $(LAZOSC_FLOW)/..)
LAZOSC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# lazosc_counter, or lazosc_pair_counter from flow/run.sh
LAZOSC_DESIGN ?= lazosc_counter

export DESIGN_NAME = $(LAZOSC_DESIGN)
export DESIGN_NICKNAME = $(LAZOSC_DESIGN)
export PLATFORM = sky130hd

export VERILOG_FILES = $(LAZOSC_ROOT)/rtl/$(LAZOSC_DESIGN).sv $(LAZOSC_ROOT)/rtl/lazosc_edge_counter.sv
export SDC_FILE = $(LAZOSC_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ORFS unsets SDC_FILE before CTS, so the post-CTS hook reads it from here
export LAZOSC_SDC = $(SDC_FILE)

# ORFS takes abc's target from the first -period of the SDC, which is a Tcl
# variable there, so give it here: the 45% half period of osc_clk, in ps
export ABC_CLOCK_PERIOD_IN_PS = 64286

# corners; at 1.60 V most timing arcs of the kit's cells are slower at -40 C than at 100 C,
# so the slow corner is the cold one, and ff is fastest cold as well
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LAZOSC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LAZOSC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# hooks
export PRE_DETAIL_PLACE_TCL = $(LAZOSC_FLOW)/padding.tcl
export PRE_CTS_TCL = $(LAZOSC_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LAZOSC_FLOW)/padding.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LAZOSC_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(LAZOSC_FLOW)/corner_report.tcl
