# ==============================================================================
# config.mk  Controller configuration for the stock OpenROAD flow
# ==============================================================================

export DESIGN_NAME        = watbank_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/watbank_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/watbank_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -flatten

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit's logic is slower at -40 C than at 100 C near 1.6 V. Near 1.95 V its
# flops and delay gates are faster at -40 C, as the macro's fast corner is cold,
# so both extremes are cold.
KIT_LIB                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and run
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6

# The outputs leave through the RTL's own buffers, and an input buffer on rwl or
# stop would delay wen, pre_b and the clear of start_q, so ports stay unbuffered.
export DONT_BUFFER_PORTS  = 1

# Hooks
export PRE_FLOORPLAN_TCL  = $(DESIGN_DIR)/dont_touch.tcl
export PRE_CTS_TCL        = $(DESIGN_DIR)/clock_tree.tcl

export NUM_CORES          = 2
