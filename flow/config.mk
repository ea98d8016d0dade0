MODULATOR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(MODULATOR_FLOW)/..)

# DESIGN
export DESIGN_NAME = bitrim_modulator
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/bitrim_modulator.sv
export SDC_FILE = $(MODULATOR_FLOW)/constraint.sdc

# At 125 ns ABC's timing-driven script only added cells: 165 against the area script's 114.
export ABC_AREA = 1
export NUM_CORES = 2  # the same on every machine

# CORNERS
# The flow repairs at every corner it is given. Slow and fast bind setup and hold; typ
# joins them only so that the final report holds the power at the typical corner.
export CORNERS = slow fast typ
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export MAKE_TRACKS = $(MODULATOR_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(MODULATOR_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
