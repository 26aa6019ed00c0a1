export DESIGN_NAME     = satdsm_sequencer
export DESIGN_NICKNAME = satdsm_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/satdsm_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/satdsm_sequencer.sdc
export SEQUENCER_SDC      = $(SDC_FILE)

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The core margin holds the stock TopMetal power ring.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.35

# TIMING REPAIR
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ROUTING
export MAKE_TRACKS  = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
