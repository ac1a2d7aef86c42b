# ============================================================================
# config.mk    ORFS configuration of the logic on ASAP7
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = pll_logic
export DESIGN_NICKNAME    = pll_logic
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/pll_logic.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Synthesis maps to the slow library. Every later step times and repairs the
# slow and fast libraries together.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export CORE_UTILIZATION                   = 40
export CORE_ASPECT_RATIO                  = 1
export CORE_MARGIN                        = 2
# One free site each side of every cell keeps neighbouring M1 pins apart,
# which cuts pin access and routing time. The padding raises the minimum
# placement density to 0.57, so the target goes up with it.
export PLACE_DENSITY                      = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# Signal routing stops at M5, which carried under 2% of the wire with M6 and
# M7 open. In flow runs of the nine-bit logic (layout) the flow then took
# about 6% less CPU on the same die, with setup and hold still met.
export MAX_ROUTING_LAYER                  = M5

# Global routing leaves more of M2 and M3 free than the platform does. In a
# flow bench run on one thread (layout) the detailed router then took 825 s
# of CPU and the whole flow 1064 s, against 942 s and 1214 s on two threads in
# the CI run on tree dd41db5, with setup and hold still met. A lower
# utilisation, a lower density target or a wider padding left the first
# routing pass with as many violations as before.
export FASTROUTE_TCL                      = $(FLOW_DIR)/fastroute.tcl
