FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PDK_ROOT ?= /opt/pdk
CELL_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = calib_fsm
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../../rtl/calib_fsm.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
# The flow repairs against both extremes, from the PDK's own views, which are
# newer than the platform's copies.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(CELL_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# FLOORPLAN
# The platform's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# CLOCK TREE
# Liberty limits every net to a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED       = 42

# Decap cells break rule M1.b of the kit's DRC deck, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
