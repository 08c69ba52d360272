export DESIGN_NAME = gec
export DESIGN_NICKNAME = gec
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KEIVO_ROOT)/rtl/gec.sv $(KEIVO_ROOT)/rtl/dither_lfsr.sv
export SDC_FILE = $(KEIVO_ROOT)/flow/gec.sdc
export SYNTH_HIERARCHICAL = 0

# FLOOR PLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CORNERS
# The stock flow repairs one corner unless both are given, and hold is repaired
# against the fast one with a margin for the derate.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# IHP CLOCK TREE AND ROUTING
# The Liberty fanout limit of 8 binds the clock tree too, and the platform tracks
# miss the cell grid, so the tracks follow the cells' pitch.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $(KEIVO_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(KEIVO_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
