# ==============================================================================
# config.mk : ORFS design configuration of trim_sar
# ==============================================================================
SARFLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SARFLOW_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------ design
export DESIGN_NAME        = trim_sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SARFLOW_DIR)/../rtl/trim_sar.sv
export SDC_FILE           = $(SARFLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------ corners
# The kit has no view at the receiver's own corners (1.62 V, 0 C to 70 C,
# and 1.98 V). Its slow views are at 1.60 V, and at that supply the -40 C
# view is the slower one (at the smallest load, the rise delays of inv_1 and
# dfrtp_1 are 24 % and 4 % longer than at 100 C), as the receiver's slow
# corner is its cold one.
# Its fast views are at 1.95 V. The 100 C view is taken, nearer to 70 C than
# -40 C is to 0 C and on the hot side, as the receiver's fast corner is.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SARFLOW_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SARFLOW_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# idle power after the flow, at 25 C and 1.8 V
export SARFLOW_TYPICAL_LIB = $(SARFLOW_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# ------------------------------------------------------------------ floorplan and placement
# The netlist has no conb_1, so no padding is set against npc.2.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# ------------------------------------------------------------------ timing repair
# Port delays count from the mean clock arrival, so the SDC is read again
# once the tree is built and timing is repaired there, not by the stock step.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SARFLOW_DIR)/post_cts.tcl
export SARFLOW_SDC            = $(SARFLOW_DIR)/constraint.sdc
