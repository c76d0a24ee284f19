# Trim logic on ihp-sg13g2

FLOW_DIR := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME = photorx_trim
export DESIGN_NICKNAME = photorx_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../rtl/photorx_trim.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both sign-off corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# The power ring needs a core of about 100 um.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# Match the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Leave out decap cells, which break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
