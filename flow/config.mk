# Trim decoder on sky130hd through the stock flow

TUTTI_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
TUTTI_ROOT := $(abspath $(TUTTI_FLOW_DIR)..)

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif
TUTTI_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The SDC reads the select load that flow/run_flow.py computes from the kit
ifeq ($(TUTTI_SELECT_LOAD_PF),)
$(error TUTTI_SELECT_LOAD_PF is not set, run the flow through flow/run_flow.py)
endif

export DESIGN_NAME = tutti_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(TUTTI_ROOT)/rtl/tutti_trim.sv
export SDC_FILE = $(TUTTI_FLOW_DIR)tutti_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The stock power grid needs a core of at least 28.8 um each way, and rows snap to 2.72 um,
# so we give the core by corners instead of a utilization.
export DIE_AREA = 0 0 40 40
export CORE_AREA = 4 4 36 36

# Both corners repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TUTTI_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TUTTI_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Port buffers are buf_2 rather than the default delay cells, which cost 0.3 to 0.5 ns each at slow.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# There is no clock. One buffer keeps cts from characterising the whole list for nothing.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4
