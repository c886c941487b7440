# sar_ctrl on the stock ihp-sg13g2 platform, run by flow/run_flow.py in build/flow/
HERE := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(HERE)sar_ctrl.sv
export SDC_FILE           = $(HERE)sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both ends of the range
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of at least 100 um, 20 um inside the die.
# Corners sit on the site grid (0.48 um by 3.78 um rows).
export DIE_AREA      = 0 0 142 146
export CORE_AREA     = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.50

# Clock tree
# Liberty allows a fanout of 8, on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Routing
export MAKE_TRACKS   = $(HERE)make_tracks.tcl
export FASTROUTE_TCL = $(HERE)fastroute.tcl

# Fill cells alone: the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
export OR_SEED   = 1
