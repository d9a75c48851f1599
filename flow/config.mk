FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = ikatrimadc_logic
export DESIGN_NICKNAME = ikatrimadc_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/lfsr14.sv \
                       $(PROJECT_DIR)/rtl/cfcs_correct.sv \
                       $(PROJECT_DIR)/rtl/ikatrimadc_ctrl.sv \
                       $(PROJECT_DIR)/rtl/ikatrimadc_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair against both timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.25

# The clock is slow, so synthesis maps for area. Padding between cells eases pin access on
# Metal2, which halves the routing time.
export ABC_AREA = 1
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty allows a fanout of 8, on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
