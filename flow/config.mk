# ------------------------------------------------------------------------------
# config.mk    pll_ctrl through the stock flow on ihp-sg13g2
# ------------------------------------------------------------------------------

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR     := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Tracks on the cells' own grid, which the platform's tracks miss
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE     = 100

# The tree builder's own choice of sg13g2_buf_16 at the root and the leaves
# drew 2.7 times the clock power; eight sinks need no more than sg13g2_buf_4.
export CTS_BUF_LIST         = sg13g2_buf_2 sg13g2_buf_4

export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10

# ------------------------------------------------------------------------------
# Finish
# ------------------------------------------------------------------------------
# Decap cells are left out of the fill, which then stays clean in routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_slack.tcl
