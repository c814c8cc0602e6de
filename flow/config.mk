export BUSTAC_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = bustac_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BUSTAC_ROOT)/rtl/bustac_ctrl.sv
export SDC_FILE = $(BUSTAC_ROOT)/flow/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# routing
# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS = $(BUSTAC_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(BUSTAC_ROOT)/flow/fastroute.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays refer to the built tree, so the SDC is read again and timing repaired
# after clock tree synthesis instead of in the stock step. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BUSTAC_ROOT)/flow/post_cts.tcl
export BUSTAC_SDC = $(SDC_FILE)

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Decap cells break the kit's rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
