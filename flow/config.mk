# ORFS design configuration of the calibration logic on sg13g2_stdcell

LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sar_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_FLOW_DIR)/../rtl/sar_cal.sv
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 8000

# Repair corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.15

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# The rails' via stacks under the core ring crowd pins on the left and right edges, so every pin
# is placed on the top and bottom edges.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The Liberty fanout limit of 8 holds on the clock net too, so the leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid
# The platform's own tracks are off the cells' 0.48 um site and 0.42 um row grid.
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
