# ue_seq through the stock OpenROAD flow on ihp-sg13g2

SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ue_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(SEQ_FLOW_DIR)/../rtl/ue_seq.sv)
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW_DIR)/corner_checks.tcl

# Floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# Routing
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
