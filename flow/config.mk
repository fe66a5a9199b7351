export DESIGN_NAME     = kamfe_sequencer
export DESIGN_NICKNAME = kamfe_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/kamfe_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/kamfe_sequencer.sdc

# Corners
# The stock flow repairs one corner unless both are named with their Liberty.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# Tracks on the cells' grid
# The platform's tracks miss the cells' grid: Metal1 to Metal5 take 0.48 um across and
# 0.42 um up, with a global-route layer adjustment of 0.3.
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill after routing without the decap cells, which are clean only when placed
# before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack of each corner, into the flow's reports
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
