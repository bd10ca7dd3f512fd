# Trim-search logic on the stock ORFS flow for ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = ptk_trim_search
export DESIGN_NICKNAME = ptk_trim_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ptk_trim_search.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# floorplan
# The platform's power ring needs 20 um between core and die.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.6

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# clock tree
# The Liberty fanout limit of 8 binds the tree, so leaves take at most 8 sinks. At 100 um
# between buffers the H-tree's short branches took none, and the root drove all 16 leaves.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill
# Decap cells break rule M1.b in the kit's DRC, so the rows are filled with plain fill cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# Yosys maps its own gates with abc before the flow does. On the count comparison that pass
# stalls for over ten minutes, so the flow's own mapping is the only one.
export SYNTH_ARGS = -noabc

export OR_SEED = 1
