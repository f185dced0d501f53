export DESIGN_NAME = ravix_sar_logic
export DESIGN_NICKNAME = ravix_sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RAVIX_ROOT)/flow/sar/ravix_sar_logic.sv $(RAVIX_ROOT)/rtl/ravix_sar.sv
export SDC_FILE = $(RAVIX_ROOT)/flow/sar/constraint.sdc

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(RAVIX_ROOT)/flow/sar/make_tracks.tcl
export FASTROUTE_TCL = $(RAVIX_ROOT)/flow/sar/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
