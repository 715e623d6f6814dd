HOIRU_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
HOIRU_ROOT := $(abspath $(HOIRU_FLOW)/../..)

export DESIGN_NAME = hoiru_counter
export PLATFORM = ihp-sg13g2

# SOURCES
# Yosys reads the SystemVerilog through its built-in slang frontend.
export VERILOG_FILES = $(HOIRU_ROOT)/rtl/hoiru_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HOIRU_FLOW)/constraint.sdc

# CORNERS
# Timing repair sees both Liberty corners, not the typical one alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core keeps the platform's 17.5 um margin for the TopMetal rings.
export DIE_AREA = 0 0 130 130
export CORE_AREA = 17.5 17.5 112.5 112.5
export MAKE_TRACKS = $(HOIRU_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too, leaves and root alike.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(HOIRU_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
