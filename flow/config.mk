FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = lfc_counter
export DESIGN_NICKNAME = lfc_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/lfc_counter.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The platform lists the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty for these.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# The die of so small a block is set by the power ring's margin.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# TRACKS AND ROUTING
# The platform's tracks miss the cells' grid; these cut detailed routing to a few iterations.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# The Liberty's fanout limit of 8 binds the tree's leaves.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Two threads: the flow runs beside the analog benches in CI.
export NUM_CORES = 2
