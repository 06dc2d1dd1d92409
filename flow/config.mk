# Ramp sequencer on ihp-sg13g2

export FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

# Design
export DESIGN_NAME     = ramp_sequencer
export DESIGN_NICKNAME = ramp_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/ramp_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/ramp_sequencer.sdc
export SEQUENCER_SDC      = $(SDC_FILE)

# Repair and time at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL    = $(FLOW_SOURCE)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree with port budgets against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl

# Fill with filler cells only
# The stock flow fills after detailed routing, where this kit's decap cells are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
