# ----------------------------------------------------------------------------
# config.mk   ORFS settings of the access sequencer
# ----------------------------------------------------------------------------

export SPURAM_DIR      ?= $(realpath $(dir $(DESIGN_CONFIG))/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = spuram_sequencer
export DESIGN_NICKNAME    = spuram_sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SPURAM_DIR)/rtl/spuram_sequencer.sv
export SDC_FILE           = $(SPURAM_DIR)/flow/spuram_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# The core is kept at 100 um or more, which the platform's power ring needs.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.5
export IO_CONSTRAINTS     = $(SPURAM_DIR)/flow/pins.tcl

export MAKE_TRACKS        = $(SPURAM_DIR)/flow/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Route and finish
# ----------------------------------------------------------------------------
# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export FASTROUTE_TCL      = $(SPURAM_DIR)/flow/fastroute.tcl

export OR_SEED            = 42
