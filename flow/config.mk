PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = trim_calc
export DESIGN_NICKNAME = trim_calc
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_calc.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/trim_calc.sdc

export NUM_CORES = 2

# the block is slow, so synthesis maps for area
export ABC_AREA = 1

# floorplan
export CORE_UTILIZATION = 55
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl

# timing repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
