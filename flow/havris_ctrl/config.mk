# ----------------------------------------------------------------------------
# config.mk   Stock OpenROAD flow settings of the test controller
# ----------------------------------------------------------------------------

CTRL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_ROOT := $(abspath $(CTRL_FLOW)/../..)
CTRL_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# == Design ==================================================================

export DESIGN_NAME        = havris_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(CTRL_ROOT)/rtl/havris_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CTRL_FLOW)/havris_ctrl.sdc

# The flow passes the first period in the SDC to ABC as picoseconds, and
# the SDC is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# == Corners =================================================================
# The kit has no Liberty at -20 C or 85 C, so these two bracket the range
# of 1.4 to 1.6 V and -20 to 85 C. Synthesis still maps at tt_025C_1v80.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(CTRL_LIB)/sky130_fd_sc_hd__ff_n40C_1v65.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# == Floorplan ===============================================================
# The met5 stripes repeat every 27.2 um, so the core is kept above two pitches.

export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 10 10 60 60
export PLACE_DENSITY = 0.5

# == Timing repair after the clock tree ======================================
# Port delays count from the mean clock arrival, which exists only once the
# tree is built. The stock repair after CTS is therefore replaced by a hook
# that reads the SDC again first. SDC_FILE is no longer set in that step.

export SKIP_CTS_REPAIR_TIMING = 1
export CTRL_SDC               = $(SDC_FILE)
export POST_CTS_TCL           = $(CTRL_FLOW)/post_cts.tcl

# == Reports =================================================================

export POST_FINAL_REPORT_TCL = $(CTRL_FLOW)/final_report.tcl
