export DESIGN_NAME = digital
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/digital.sv \
                       $(DESIGN_DIR)/../rtl/chop_divider.sv \
                       $(DESIGN_DIR)/../rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# floorplan
# keep the core above 100 um, 20 um inside the die, so the kit's power ring fits
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35

# timing corners
# repair hold to 0.25 ns, because the flow times without the 5% derate of the sign-off figures
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.25

# clock tree
# the kit's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
