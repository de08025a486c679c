export DESIGN_NAME = jr_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/jr_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/jr_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired, as the timing report reads both
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.25

# small fixed die; the core ring needs the platform's 17.5 um margin, and the
# stock grid's TopMetal1 stripes about 55 um of core
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5

# the fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells: placed before detailed routing, fillers alone route clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
