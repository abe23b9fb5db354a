# ------------------------------------------------------------
# config.mk   ORFS design configuration of column_ctrl
# ------------------------------------------------------------

export DESIGN_NAME = column_ctrl
export PLATFORM    = sky130hd
export WORK_HOME   = build/flow

export VERILOG_FILES      = rtl/column_ctrl.sv
export SDC_FILE           = flow/column_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow hands the SDC's period in ns to ABC, which reads ps.
export ABC_CLOCK_PERIOD_IN_PS = 125000
export ABC_AREA               = 1

# ------------------------------------------------------------
# Corners
# ------------------------------------------------------------
# nearest views of slow_cold (1.62 V, -40 C) and fast_hot (1.98 V, 105 C)
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.50

# buffer_ports picks a delay cell when left to itself
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------
# Repair after the tree runs in POST_CTS_TCL, once the port delays
# count from the registers' mean clock arrival. flow/run.tcl writes
# that script, and SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(WORK_HOME)/post_cts.tcl
export COLUMN_CTRL_SDC        := $(SDC_FILE)
export HOLD_SLACK_MARGIN       = 0.1

# ------------------------------------------------------------
# Run
# ------------------------------------------------------------
export NUM_CORES = 2
export OR_SEED   = 7
