# pll_ctrl through the kit's stock OpenROAD flow (ORFS) on sky130hd. flow/run.py calls
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
# from build/flow, with FLOW_DIR set to this folder, RTL_FILES to the list in rtl/pll_ctrl.f, and
# GDS_FILES to the kit's own sky130_fd_sc_hd GDS: the platform's older copy draws
# clkdlybuf4s15_1 and a2111oi_0 with a poly contact that breaks licon.8a in Magic's full rules
# (notes/failures/flow-platform-cell-gds.md).
export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(RTL_FILES)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/pll_ctrl.sdc

# Two corners, each repaired by the flow: the slow one at 1.60 V, 100 C (the kit's Liberty nearest
# to the specification's 1.71 V, 125 C: 0.11 V lower supply against 25 C less), the fast one at
# 1.95 V, -40 C (above the specification's 1.89 V). Synthesis maps at the typical corner.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 640 flops and their counters: a small square block
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4

# setup and hold repaired with margin (the flow times both corners in one session; the bench then
# times each corner alone)
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.3
export TNS_END_PERCENT    = 100

# clock tree leaves within the SDC's max fanout of 16: with clusters of 16 every ref_clk leaf drove 17
# loads, and CTS's own clusters are larger
export CTS_CLUSTER_SIZE = 14

# one seed, fixed
export OR_SEED = 1

