# ORFS design configuration for the trim register
TRIM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = numtune_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_ROOT)/rtl/numtune_trim.sv
export SDC_FILE = $(TRIM_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# slow and fast corners as sign-off times them
TRIM_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TRIM_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TRIM_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
