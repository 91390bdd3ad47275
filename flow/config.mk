# ONELAC control logic, OpenROAD flow on sg13g2_stdcell

CONFIG_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = onelac_ctrl
export DESIGN_NICKNAME = onelac_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CONFIG_DIR)/onelac_ctrl.sv
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 170 170
export CORE_AREA = 17.5 17.5 152.5 152.5
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Repair timing after the tree with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONFIG_DIR)/post_cts.tcl
export ONELAC_SDC = $(CONFIG_DIR)/constraint.sdc

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
