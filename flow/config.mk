#=============================================================================
# config.mk   ORFS design configuration of rr_ctrl on sky130hd
#=============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#--- design --------------------------------------------------------------------
export DESIGN_NAME        = rr_ctrl
export DESIGN_NICKNAME    = rr_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/rr_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/rr_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

#--- corners -------------------------------------------------------------------
# Nearest kit corners outside the project's own (ss 1.6 V 0 C, ff 1.95 V 70 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

#--- floorplan -----------------------------------------------------------------
# The power straps repeat every 27 um, so the core holds one of each.
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.4

#--- timing repair -------------------------------------------------------------
# Repair against the built tree runs in the post-CTS hook, which reads the SDC
# under its own name because the flow no longer exports SDC_FILE there.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export RR_CTRL_SDC            = $(SDC_FILE)
export PRE_FLOORPLAN_TCL      = $(FLOW_DIR)/keep_cells.tcl
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

#--- machine -------------------------------------------------------------------
export NUM_CORES = 2
