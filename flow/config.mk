export DESIGN_NAME = tuner
export PLATFORM = sky130hd

PROJECT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(PROJECT_FLOW)/../rtl/tuner.sv
export SDC_FILE = $(PROJECT_FLOW)/tuner.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 40

# the kit has no ss view at 105 C, so the slow corner is ss at 100 C and 1.60 V
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the margin covers the 5% derate, which the flow itself does not apply
export HOLD_SLACK_MARGIN = 0.1
