# gain_seq through the OpenROAD flow scripts ($FLOW_HOME, platform sky130hd). Run from the
# project's root with `make flow`, which passes DESIGN_CONFIG (this file), WORK_HOME
# (build/flow) and NUM_CORES; every output (netlists, ODB, GDS, SPEF, logs, reports) goes
# under build/flow.
FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR  := $(abspath $(FLOW_DIR)/..)
SC_LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = gain_seq
export DESIGN_NICKNAME = gain_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/gain_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# ABC's target, in ps (the SDC's 50 ns clock; the flow would read "50" from it as ps)
export ABC_CLOCK_PERIOD_IN_PS = 50000

# Two corners, repaired together (the flow's own default repairs one). Slow: the kit's ss
# Liberty at 1.60 V and -40 C, under the project's ss corners (1.62 V, -40 to 85 C); at this
# supply the cells are slower cold than hot (one routed design read 0.10 ns of setup slack
# with it against 0.48 ns with ss_100C_1v60). Fast: ff at 1.95 V and -40 C, the kit's
# fastest (0.12 ns of hold slack against 0.13 ns with ff_100C_1v95), 30 mV under the ff
# corners' 1.98 V, for which no view exists; HOLD_SLACK_MARGIN keeps 0.1 ns of hold margin
# for that difference. Synthesis maps on the platform's typical Liberty (LIB_FILES).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Port budgets count from the clock tree's mean arrival (flow/constraint.sdc), so the SDC is
# read again once the tree is built, and timing is repaired there (flow/post_cts.tcl) in
# place of the flow's own repair. GAIN_SEQ_SDC: the flow unsets SDC_FILE after synthesis.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL  = $(FLOW_DIR)/post_cts.tcl
export GAIN_SEQ_SDC  = $(FLOW_DIR)/constraint.sdc

# The tie cell's padding before each legalisation (flow/pad_tie.tcl).
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/pad_tie.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/pad_tie.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/pad_tie.tcl

# Floorplan: synthesis gives 38 flip-flops and 119 other cells (1738 um2); with the flow's
# buffers and the taps, 2340 um2 fill 50% of a 70 um square core (the flow's report), in a
# 90 um die with room for the 27 pins on its edges.
export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.55
