# ORFS design configuration of dunsar_digital on sky130hd (calibration search and decoder).
# DUNSAR_ROOT (the project's root) is passed by benches/flow.py; WORK_HOME lies in the run folder.
export DESIGN_NAME     = dunsar_digital
export DESIGN_NICKNAME = dunsar_digital
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DUNSAR_ROOT)/rtl/dunsar_digital.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DUNSAR_ROOT)/flow/dunsar_digital.sdc

# Timing at the channel's ends: the slowest library at the low supply (ss, -40 C, 1.60 V, below the
# channel's 1.62 V; slower than ss 100 C here) and the fastest (ff, -40 C, 1.95 V, for hold)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# 0.1 ns of hold margin for what the flow's estimate and the final extraction disagree on
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# the tree is repaired after the port budgets are set again from the built tree (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DUNSAR_ROOT)/flow/post_cts.tcl
export DUNSAR_SDC             = $(DUNSAR_ROOT)/flow/dunsar_digital.sdc

# about 70 flip-flops and 340 gates: a small core, loosely placed so that it routes cleanly
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100

# KLayout DRC of the routed GDS (make drc)
export KLAYOUT_DRC_FILE = $(PLATFORM_DIR)/drc/sky130hd.lydrc
