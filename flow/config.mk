# OpenROAD flow of lfp_ctrl on sky130hd ($FLOW_HOME's stock flow; flow/run.py runs it).
# Paths come from flow/run.py (FLOW_DIR: this folder, RTL_DIR: rtl/).
export DESIGN_NAME = lfp_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(RTL_DIR)/lfp_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# About 700 um2 of cells: a 50 x 50 um die keeps the core above the power grid's least size
# (met4/met5 straps at 27 um pitch need about 29 um a side)
export DIE_AREA = 0 0 50 50
export CORE_AREA = 2.76 2.72 47.38 46.24
# timed and repaired at the slow and fast corners of the kit's Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
# the drive windows follow the built clock tree: the SDC again after CTS, then repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LFP_SDC = $(FLOW_DIR)/constraint.sdc
