# chirp predistortion logic, ORFS on ihp-sg13g2

export DESIGN_NAME = chirp
export PLATFORM = ihp-sg13g2

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/../..)

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/chirp.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT) $(PROJECT_ROOT)/rtl
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# The flow unsets SDC_FILE before the clock tree step, so the post-CTS
# script finds the constraints under this name instead.
export CHIRP_SDC = $(SDC_FILE)

# The SDC takes its port budgets from signoff's mean clock arrival.
export CLOCK_ARRIVAL_TCL ?= $(abspath $(dir $(realpath $(shell command -v signoff)))/../sdc.tcl)
ifeq ($(wildcard $(CLOCK_ARRIVAL_TCL)),)
  $(error signoff's sdc.tcl was not found; put signoff on PATH or set CLOCK_ARRIVAL_TCL)
endif

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The power ring needs a core of at least 100 um with 20 um around it.
export DIE_AREA = 0 0 141.12 141.12
export CORE_AREA = 20.16 20.16 120.96 120.96
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# clock tree
# The kit's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20
export OR_SEED = 7

# Decap cells break the kit's rule M1.b, so rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
