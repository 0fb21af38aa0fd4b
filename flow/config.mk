export DESIGN_NAME = canceller
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# design
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/canceller.sv)
export SDC_FILE = $(FLOW_DIR)/canceller.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Both corners are loaded in every step, so that repair sees slow setup and
# fast hold together. The platform's slow Liberty (1.08 V, 125 C) and fast
# Liberty (1.32 V, -40 C) sit at the supply limits of the specification.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is overfixed by 0.1 ns to cover the step from the flow's estimated
# parasitics to the extracted ones that the last timing reads.
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too, at its leaves and,
# through buffers every 100 um, at its root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so tracks are laid on it here,
# and global routing leaves 30 % of each layer free.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler cells go in after detailed routing, which never sees them. Only
# cells with nothing but the rails are used, since the platform's decap cells
# carry Metal1 inside.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1

# run
export OR_SEED = 7
export NUM_CORES = 2
