FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_fsm.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the power ring needs a core of at least 100 um, well inside the die
export DIE_AREA = 0 0 160 160
export CORE_AREA = 30 30 130 130
export PLACE_DENSITY = 0.35

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# the liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
