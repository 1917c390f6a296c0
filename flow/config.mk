export DESIGN_NAME = divider
export DESIGN_NICKNAME = divider
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DIVIDER_ROOT)/rtl/divider.sv
export SDC_FILE = $(DIVIDER_ROOT)/flow/divider.sdc

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.02

# the platform's power ring needs a core of 100 um or more
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(DIVIDER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DIVIDER_ROOT)/flow/fastroute.tcl

# decap cells placed as fill break detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
