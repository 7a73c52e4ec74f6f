# ==============================================================================
# config.mk                ORFS configuration of the KAZEL logic
# ==============================================================================

export KAZEL_FLOW            := $(abspath $(dir $(DESIGN_CONFIG)))
KAZEL_ROOT                   := $(abspath $(KAZEL_FLOW)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME            = kazel_logic
export DESIGN_NICKNAME        = kazel_logic
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(sort $(wildcard $(KAZEL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(KAZEL_FLOW)/kazel_logic.sdc

# SDC_FILE is unset by the time of the clock tree hook
export KAZEL_SDC              = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES              = 2
export OR_SEED                = 7

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# At 40 % the detailed router spent three passes over stubborn tiles, 260 of
# its 405 CPU s, on two Metal3 spacing violations between the clkb pin and a
# VDD via stack of the core ring; at 38 % it ends clean after its third pass.
export CORE_UTILIZATION       = 38
export CORE_ASPECT_RATIO      = 1
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(KAZEL_FLOW)/make_tracks.tcl
export GPL_TIMING_DRIVEN      = 1

# Outputs are left unbuffered. A port buffer on word_clk sits on the divider's
# net, and the tree builder then skips the whole word clock (CTS-0105).
export BUFFER_PORTS_ARGS      = -inputs

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds for the tree as well
export CTS_CLUSTER_SIZE       = 8
export CTS_CLUSTER_DIAMETER   = 60
export CTS_BUF_DISTANCE       = 100

export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.05

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KAZEL_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------

export FASTROUTE_TCL          = $(KAZEL_FLOW)/fastroute.tcl

# Decap cells are left out of the fill
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL  = $(KAZEL_FLOW)/corner_report.tcl
