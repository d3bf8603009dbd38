# Autoranging controller on the stock flow (ORFS), sg13g2 standard cells at 1.2 V

KURAS_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KURAS_RTL ?= $(KURAS_ROOT)/rtl/kuras_ctrl.sv

export DESIGN_NAME = kuras_ctrl
export DESIGN_NICKNAME = kuras_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KURAS_RTL)
export VERILOG_INCLUDE_DIRS = $(dir $(KURAS_RTL))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KURAS_ROOT)/flow/kuras_ctrl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(KURAS_ROOT)/flow/tracks.tcl

# The Liberty fanout limit of 8 binds the clock tree as well, so leaf clusters stay at 8 sinks
# and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(KURAS_ROOT)/flow/fastroute.tcl

# Decap cells next to fill break the M1.b spacing rule, so only fill cells go in the gaps.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
