FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lynsa_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/lynsa_decoder.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Synthesis
# Leave the subtraction and comparisons to ABC, because the kit's adder cells made the code path miss setup at the slow corner.
export ADDER_MAP_FILE :=

# Floorplan
export CORE_UTILIZATION = 40

# Placement
# Name the port buffer, because buffer_ports otherwise takes the delay cell clkdlybuf4s15_1, which gave EN and HI slow edges.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export NUM_CORES = 2
