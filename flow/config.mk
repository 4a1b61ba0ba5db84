# =============================================================================
# config.mk   ORFS settings for the trim controller
# =============================================================================

TANSY_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TANSY_ROOT := $(abspath $(TANSY_FLOW)/..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = tansy_trim
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(TANSY_ROOT)/rtl/tansy_trim.sv
export SDC_FILE           = $(TANSY_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC would otherwise take the first period in the SDC (tclk), not the faster
# oscillator clock.
export ABC_CLOCK_PERIOD_IN_PS = 285700

# Setup slack is near the whole oscillator period either way, so ABC maps
# for area. On the tree of commit ec90ec6 it took the routed controller from
# 743 cells and 455 s of flow CPU to 712 cells and 325 s.
export ABC_AREA = 1

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# The flow repairs without the derate of the final timing, so hold is
# repaired with 0.1 ns to spare.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

# At 50% the detailed router took twice as long to clear its violations.
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# -----------------------------------------------------------------------------
# Routing and fill
# -----------------------------------------------------------------------------

# The platform's own tracks and global-routing adjustment are kept, so the
# flow stays stock. Tracks on the cell grid with a 0.3 adjustment ran the
# whole flow in 115 s of CPU instead of 251 s on the tree of commit a55772b,
# with no violation either way.

# filler cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
