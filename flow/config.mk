# hutil_ctrl through the stock ORFS flow on asap7. HUTIL_ROOT is the project's root (flow/flow.py).
export PLATFORM    = asap7
export DESIGN_NAME = hutil_ctrl
export DESIGN_NICKNAME = hutil_ctrl

export VERILOG_FILES = $(sort $(wildcard $(HUTIL_ROOT)/rtl/*.sv))
export SDC_FILE      = $(HUTIL_ROOT)/flow/hutil_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner; repair at slow and fast
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# Timing is repaired once, after global routing, on its parasitics: repaired on placement's
# estimates after the clock tree, hold came out about 18 ps over-fixed once routed.
export SKIP_CTS_REPAIR_TIMING = 1
export SETUP_SLACK_MARGIN = 50

# The sign-off timing (flow/sta.tcl) derates every cell and net by 5 %, early and late, which
# the flow's own repair does not see: hold is repaired with this much in hand.
export HOLD_SLACK_MARGIN = 25
