# selftest through the stock flow on sky130hd
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

export DESIGN_NAME = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/selftest.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Both corners are repaired. The kit has no views at our 1.71-1.89 V and -20 to 85 C, so we take
# the nearest ones beyond each end: ss at 1.60 V and 100 C, ff at 1.95 V and -40 C.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The sign-off STA adds a 5% derate the flow never sees, so repair to a margin.
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# synthesis
# The platform's adder map gives ripple chains of half adders, which left a 16-bit count 1.2 ns
# short at the slow corner. ABC's own adders are faster.
export ADDER_MAP_FILE :=
# Four-input or and nor gates stack four PMOS and take over 1 ns at the slow corner.
export DONT_USE_CELLS += sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
    sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_*
