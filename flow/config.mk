# ==============================================================================================
# config.mk  ORFS settings of the search logic on ihp-sg13g2
# ==============================================================================================
FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

# ---- design ----------------------------------------------------------------------------------
export DESIGN_NAME        = sar_cal
export DESIGN_NICKNAME    = sar_cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_cal.sv
export SDC_FILE           = $(FLOW_SOURCE)/sar_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ---------------------------------------------------------------------------------
# Timing is repaired at both ends of the library at once, not at the typical view alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan and placement -----------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid (site 0.48 by 3.78); own tracks route in a third of
# the time.
export MAKE_TRACKS   = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# ---- clock tree and repair -------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree runs in the post-CTS script, with the SDC read again over the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl
export SIATRIM_SDC            = $(SDC_FILE)

# ---- finish ----------------------------------------------------------------------------------
# No decap cells among the fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
