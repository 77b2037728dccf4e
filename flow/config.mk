# ----------------------------------------------------------------------
# config.mk  ORFS settings of the test-mode counter
# ----------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# Design
export DESIGN_NAME        = ttd_counter
export DESIGN_NICKNAME    = ttd_counter
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../logic/ttd_counter.sv
export SDC_FILE           = $(FLOW_DIR)/counter.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC aims at the divided ring, the faster of the two clocks.
export ABC_CLOCK_PERIOD_IN_PS = 3200

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export IO_CONSTRAINTS   = $(FLOW_DIR)/io.tcl

# Corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.10

# Clock tree
# Liberty's fanout limit of 8 binds the tree too. The H-tree's segments
# here are about 19 um long, and with buffers 100 um apart the root drove
# all 16 leaf buffers, so buffers are placed every 20 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill comes after detailed routing and is not checked again, so it uses
# plain fill cells without the platform's decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
