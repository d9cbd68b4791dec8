# pa_seq through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2); run by flow/flow.sh in build/flow/.
# FLOW_DIR is the project's flow/ folder, set by flow.sh.
export DESIGN_NAME     = pa_seq
export DESIGN_NICKNAME = pa_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/pa_clkgate.sv $(FLOW_DIR)/../rtl/pa_seq.sv
export SDC_FILE      = $(FLOW_DIR)/pa_seq.sdc
# slang defines SYNTHESIS, so pa_clkgate instantiates the kit's NAND2 and latch clock gate
export SYNTH_HDL_FRONTEND = slang

# the stock flow repairs one corner unless given both
export CORNERS = slow fast

# under 100 cells in a 100 um core: the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# the cells' grid: 0.48 um sites, 0.42 um rows of tracks (the platform's tracks miss it)
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# the kit's fanout limit of 8 binds the clock tree's leaves
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1
# fill cells only: the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
