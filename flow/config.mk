# gc_cal flow configuration

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# design
export DESIGN_NAME = gc_cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/gc_cal.sv
export SDC_FILE = $(FLOW_DIR)/gc_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before the post-CTS hook, which reads the constraints under this name.
export GC_CAL_SDC = $(FLOW_DIR)/gc_cal.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# routing tracks
# run.sh writes both scripts into the run folder.
export MAKE_TRACKS = $(WORK_HOME)/tcl/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/tcl/fastroute.tcl

# clock tree
# Clusters stay at 8 sinks because the Liberty fanout limit of 8 binds clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after CTS runs in the hook, once the port budgets have been set against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/tcl/post_cts.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
