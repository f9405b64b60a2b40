# =============================================================================
# config.mk  ORFS settings of the el_cal controller
# =============================================================================

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR  := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = el_cal
export DESIGN_NICKNAME    = el_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/el_cal.sv
export SDC_FILE           = $(FLOW_DIR)/el_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Map with ABC's area script. The speed script put a maj3 and an or3 on the
# late comp path, 0.8 ns each at the slow corner, and left it 0.86 ns short.
# The area script maps that cone to NAND gates of 0.1 to 0.2 ns.
export ABC_AREA = 1

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# Synthesis maps with the platform's typical Liberty. From the floorplan on,
# every repair and report sees the slow and the fast corner.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.55

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

export NUM_CORES = 1
