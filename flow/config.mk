# Calibration sequencer through the stock flow on sky130hd

export DESIGN_NAME = vga_cal_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/vga_cal_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_ROOT)/flow/constraint.sdc

# SDC_FILE is unset by the time the post-CTS repair runs, so it goes under a name of our own.
export SEQ_SDC = $(SDC_FILE)

# slow and fast corners, each repaired by the flow
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The met4 and met5 straps are 27 um apart, so the core must be wider than two of them.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# The routed hold slack at ff came out 15 ps under a 0.1 ns margin, so the margin is 0.25 ns.
export HOLD_SLACK_MARGIN = 0.25
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_ROOT)/flow/post_cts.tcl
