# Sequencer on the stock flow

export DESIGN_NAME = exc_seq
export DESIGN_NICKNAME = exc_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/exc_seq.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Repair at both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid. The platform's own miss it and triple the
# global routing time.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
