# ============================================================================
# config.mk      ORFS configuration of the qd_ctrl logic block
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = qd_ctrl
export PLATFORM    = ihp-sg13g2

export NUM_CORES ?= 4
export OR_SEED    = 1

# The behavioural clock gate of rtl/ gives way to the kit's gating cell.
export VERILOG_FILES = $(filter-out %/qd_clock_gate.sv,$(sort $(wildcard $(REPO_DIR)/rtl/*.sv))) \
                       $(FLOW_DIR)/qd_clock_gate.v
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

# The generic abc pass of synth is left out, so that only the flow's own
# abc maps the logic, and it maps for fdiv, the faster clock.
export SYNTH_HDL_FRONTEND     = slang
export SYNTH_ARGS             = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 6400

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree as well. Left to itself
# the tree builder drives each cluster of 8 with sg13g2_buf_16, and given
# sg13g2_buf_4 and sg13g2_buf_8 it takes buf_8 throughout. At 78 and 156 MHz
# buf_2 holds every slew and slack at half the tree's power.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export CTS_BUF_LIST      = sg13g2_buf_2
export HOLD_SLACK_MARGIN = 0.05

# Port delays count from the built tree, so timing is repaired only after
# the SDC has been read again on it (cts_repair.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/cts_repair.tcl
export QD_SDC_FILE            = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Routing and finish
# ----------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_reports.tcl
