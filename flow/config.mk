export DESIGN_NAME = suntrim_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(SUNTRIM_ROOT)/rtl/*.sv))
export SDC_FILE = $(SUNTRIM_ROOT)/flow/suntrim_ctrl.sdc
export SUNTRIM_SDC = $(SDC_FILE)

# timing at the slow and fast corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export ABC_CLOCK_PERIOD_IN_PS = 20000
export HOLD_SLACK_MARGIN = 0.1

# the tree's latency moves the port budgets, so timing is repaired once it is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SUNTRIM_ROOT)/flow/post_cts.tcl

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# KLayout DRC on one thread
export KLAYOUT_DRC_FILE = $(WORK_HOME)/sky130hd_one_thread.lydrc

# slack of each corner for the figures
export POST_FINAL_REPORT_TCL = $(SUNTRIM_ROOT)/flow/final_slack.tcl
