FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = julock_ctrl
export DESIGN_NICKNAME = julock_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/julock_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slang is built into this yosys, so the frontend loads no plugin
export SYNTH_HDL_FRONTEND = slang

# the platform's adder map gives ripple chains of half adders, too slow for the fpre counters
export ADDER_MAP_FILE :=

# slow at the hot end below the lowest supply, fast at the cold end above the highest
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

export OR_SEED = 7
export NUM_CORES = 3

# the flow reads the period from the SDC's first clock, which is set through a variable
export ABC_CLOCK_PERIOD_IN_PS = 2370
