# copied beside this file by bench/flow.sh
here := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = cic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(here)/cic.sv
export SDC_FILE      = $(here)/constraint.sdc

lib_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

