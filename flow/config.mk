export DESIGN_NAME = farq_logic
export PLATFORM = sky130hd

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# The RTL is SystemVerilog. The slang front end of the flow calls the read_slang command
# that is built into Yosys, with no plugin loaded.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv))
export SDC_FILE = $(LOGIC_ROOT)/flow/constraint.sdc
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 16000

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.45

# repair at both ends of the kit's Liberty, as the timing is judged
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Timing repair waits until the tree is built and the SDC has been read again, because the
# port delays count from the mean clock arrival at the registers.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)

# routing layers and metal 1 capacity
export PRE_GLOBAL_ROUTE_TCL = $(LOGIC_ROOT)/flow/global_route.tcl

# Global routing has already found the pins' access points, so detailed routing reuses them
# and saves a second search of one to two minutes.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1
