# ============================================================================
# config.mk : ORFS design configuration of tiavo_ctrl
# ============================================================================
TIAVO := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = tiavo_ctrl
export DESIGN_NICKNAME = tiavo_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(filter-out %/tiavo_cosim.sv,$(sort $(wildcard $(TIAVO)/rtl/*.sv)))
export SDC_FILE           = $(TIAVO)/flow/tiavo_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# The platform's adder cells are opaque to ABC, and mapped first they left the PPI decode
# a chain of half adders about twice as slow at the slow corner.
export ADDER_MAP_FILE :=

# slow and fast corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and repair
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.10

# Two sites either side of each cell leave room to reach its pins on met1, where most of
# the first detailed-route violations were (doc/notes/flow-first-pass.md).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 3
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
export FASTROUTE_TCL                      = $(TIAVO)/flow/fastroute.tcl
