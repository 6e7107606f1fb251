# OpenROAD-flow-scripts configuration of the SAR controller, sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

# the RTL's clock gate and clock inverter as the kit's cells
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_ctrl.sv $(FLOW_DIR)/clock_cells.v
export SDC_FILE = $(FLOW_DIR)/sar_ctrl.sdc
export SAR_CTRL_SDC = $(FLOW_DIR)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Half adders from the adder map put two cells between comp and the vote
# compare. Without them ABC keeps the late input near the registers.
export ADDER_MAP_FILE :=

# The DAC lines get 1.5 ns from the falling edge at the slow library.
# dfrtn_1 (the only negative-edge flop) and the set flops are too slow for
# that into 160 fF, so every negative-edge register becomes a dfrtp behind a
# clock inverter, which the resizer can upsize.
export DONT_USE_CELLS = sky130_fd_sc_hd__dfrtn_1 sky130_fd_sc_hd__dfstp_1 \
    sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 sky130_fd_sc_hd__dfsbp_1 \
    sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfsbn_1 sky130_fd_sc_hd__dfsbn_2 \
    sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2 sky130_fd_sc_hd__dfbbp_1

# slow and fast corners, each repaired
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# repair after the tree, against port delays that count from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# Routed parasitics take up to 0.1 ns of what the repair leaves after the tree.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# At 35% the core of 347 cells ends under the last met4 strap, whose via
# stacks then sit beside the right-edge pins (18 met3 spacing markers).
export CORE_UTILIZATION = 34
export PLACE_DENSITY = 0.55

export NUM_CORES ?= 2
