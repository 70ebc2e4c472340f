# ninvref_trimreg through the stock OpenROAD flow, ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = ninvref_trimreg
export DESIGN_NICKNAME = ninvref_trimreg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ninvref_trimreg.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# timed and repaired at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ten cells; the 17.5 um margin holds the platform's core ring, and the core must
# be wider than 54 um for its TopMetal1 straps
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.3

# Liberty's fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# filler cells only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's density fill (its fill.json). It adds Metal2 to TopMetal2 shapes
# only, so Activ, GatPoly and Metal1 to Metal5 density stay short on a 95 um
# block and are left to the chip's fill.
export USE_FILL = 1

# slack of each corner on its own, after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
