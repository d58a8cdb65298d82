# ----------------------------------------------------------------------------
# config.mk    ORFS settings for wrap_ctrl on sky130hd
# ----------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = wrap_ctrl
export DESIGN_NICKNAME    = wrap_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/,sync2.sv fb_counter.sv \
                              wrap_regs.sv wrap_seq.sv wrap_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/wrap_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Slow is ss at 1.60 V, 100 C and fast is ff at 1.95 V, -40 C, the kit views
# just outside the supply of 1.71 to 1.89 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan, repair and reports
# ----------------------------------------------------------------------------
export CORE_UTILIZATION      = 40
export PLACE_DENSITY         = 0.60
export TNS_END_PERCENT       = 100
export HOLD_SLACK_MARGIN     = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl

# One free site each side of every cell. Pin access then sees no abutting
# neighbours and takes half the CPU time, and the router starts from fewer
# met1 shorts.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# No latency balancing across the clock gate. The ungated synchroniser flops
# run through standby, and delay buffers that match them to the gated tree
# would draw most of the standby current.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# The free reference runs through standby on the one small buffer of the
# logic, which the flow keeps as it is and leaves out of the tree. The
# detector's reference driver ref_buffer is kept too, apart from the tree's
# own step.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/free_clock_place.tcl
export PRE_CTS_TCL       = $(FLOW_DIR)/free_clock_cts.tcl
export POST_CTS_TCL      = $(FLOW_DIR)/ref_buffer_cts.tcl
