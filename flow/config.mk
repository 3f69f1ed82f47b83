# kbq_tune through the stock OpenROAD flow, platform sky130hd. Run in place from the project's
# root (flow/flow.sh does this), so that nothing is written under the flow's own tree:
#   make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow
KBQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = kbq_tune
export DESIGN_NICKNAME = kbq_tune
export PLATFORM        = sky130hd

export VERILOG_FILES = $(KBQ_ROOT)/rtl/kbq_tune.sv
export SDC_FILE      = $(KBQ_ROOT)/flow/constraint.sdc
# The flow unsets SDC_FILE before clock tree synthesis; the hook below reads it under this name.
export KBQ_SDC_FILE  = $(KBQ_ROOT)/flow/constraint.sdc

# Two threads for OpenROAD.
export NUM_CORES = 2

# 73 flip-flops and their gates; the floorplan is sized from the cells.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Both corners of the kit's Liberty set, so that repair sees slow setup and fast hold together.
# Synthesis keeps the platform's typical view (LIB_FILES).
KBQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KBQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KBQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The corner check reads each corner alone with a 5 % derate, early 0.95 and late 1.05: hold is
# repaired with this margin so that the derate on the unshared clock branches does not eat it.
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0

# Timing repair after the tree is built runs from the hook, with the SDC read again once the
# tree exists (propagated clocks).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KBQ_ROOT)/flow/post_cts.tcl
