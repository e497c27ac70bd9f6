# Test controller flow

export DESIGN_NAME = azolock_test
export DESIGN_NICKNAME = azolock_test
export PLATFORM = ihp-sg13g2

# Find the sources from this file, because make runs in the run folder
AZOLOCK_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
AZOLOCK_ROOT := $(abspath $(AZOLOCK_FLOW_DIR)/..)

export VERILOG_FILES = $(AZOLOCK_ROOT)/rtl/azolock_test.sv
export SDC_FILE = $(AZOLOCK_FLOW_DIR)/azolock_test.sdc
export SYNTH_HDL_FRONTEND = slang

# Give ABC the fast clock, because the platform reads only a literal period from the SDC
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Liberty corners
ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT is not set)
endif
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55

# Put the tracks on the cell grid, because the platform's pitches miss it and slow the router
export MAKE_TRACKS = $(AZOLOCK_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(AZOLOCK_FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the tree too, so clusters stay at 8 sinks
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
