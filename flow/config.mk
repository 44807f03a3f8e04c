FLOW_SOURCE := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = cal_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/cal_sar.sv
export SDC_FILE = $(FLOW_SOURCE)/cal_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corners.tcl

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
