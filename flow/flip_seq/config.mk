# Flip sequencer on the sg13g2 standard cells

FLIP_SEQ_HERE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
FLIP_SEQ_ROOT := $(abspath $(FLIP_SEQ_HERE)/../..)

export DESIGN_NAME = flip_seq
export DESIGN_NICKNAME = flip_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLIP_SEQ_ROOT)/rtl/flip_seq.sv
export SDC_FILE = $(FLIP_SEQ_HERE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# Repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.25
export SETUP_SLACK_MARGIN = 0.1

# Clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLIP_SEQ_HERE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLIP_SEQ_HERE)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
