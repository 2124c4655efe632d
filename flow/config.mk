# Controller flow on ASAP7

export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = asap7
export DESIGN_NAME = dll_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/dll_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Synthesise at the slow corner
# The platform's default corner is the fast one, which would leave synthesis and the
# single-corner steps blind to the slow Liberty that sets setup.
export CORNER = WC

# Repair at both corners
# late and hold may change 9 ps after ck_div rises at ss, but not before 60 ps at ff, and one
# session holds only one window, so the repair takes the slow window at both corners. meas_q
# and mode_fallback may change at the edge itself, and at the fast corner their shortest paths
# into the exit register come within a few ps of the hold time, which only a fast-corner
# repair mends. An earlier controller, whose late and hold passed two gates behind a shared
# buffer tree, lost its slow-corner setup to that repair. With one select gate and one AND-OR
# gate behind each, the controller met setup and hold at both corners with it (run R23a in the
# datasheet), and missed hold at the fast corner by 2.4 ps without it. The bench times each
# corner with its own window.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60

# Repair margins
# The constraints carry the 5% derate already, so the setup margin only covers what extraction
# adds to the placement estimate. late and hold leave every path from them a window of about
# 100 ps at the slow corner, and a hold margin comes straight out of its setup side, so hold
# repair aims at zero (ps).
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 0

# Repair after the tree from the constraints read again
# The tree moves every register's clock, so the timing repair that CTS would run on the
# placement-time constraints is skipped and runs in post_cts.tcl instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CONTROLLER_SDC         = $(SDC_FILE)
