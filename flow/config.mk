# tda_seq on sky130hd, stock flow

export DESIGN_NAME = tda_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(TDA_ROOT)/rtl/tda_seq.sv
export SDC_FILE      = $(TDA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(TDA_ROOT)/flow/synth_keep.tcl

# Six flops and their logic in a small core
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# Keep the clamp outputs fast: no port buffers and no clock tree
export DONT_BUFFER_PORTS = 1
export POST_CTS_TCL = $(TDA_ROOT)/flow/post_cts.tcl

# Repair at the slow and the fast corner, with margin on hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
