# sequencer through the stock ORFS flow on sky130hd
DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(DESIGN_DIR)/../..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 1310

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
# setup repaired to 0.1 ns of slack, for single periods shorter than the VCO
# bench's mean top period
export SETUP_SLACK_MARGIN = 0.1

# A set flop's rising Q takes 1.2 to 1.5 ns at the slow corner, twice a reset
# flop's, so ring bits parked high are mapped to reset flops with inverters.
# The output flops are the RTL's own kit scan flops.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbb*

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.5

# Timing repair after the tree runs in POST_CTS_TCL, after the SDC is read again
# so that the port delays count from the built tree. ORFS has unset SDC_FILE by
# then, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

export NUM_CORES ?= 2

# The outputs drive one inverter each beside the block, so port buffers only add delay.
export DONT_BUFFER_PORTS = 1
