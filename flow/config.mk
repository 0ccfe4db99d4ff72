# Tuning logic and ladder decoder on sky130hd through the stock flow

TUTTI_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
TUTTI_ROOT := $(abspath $(TUTTI_FLOW_DIR)..)

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif
TUTTI_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The SDC reads the output loads that flow/run_flow.py computes from the kit
ifeq ($(TUTTI_ROW_LOAD_PF),)
$(error TUTTI_ROW_LOAD_PF is not set, run the flow through flow/run_flow.py)
endif

export DESIGN_NAME = tutti_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(TUTTI_ROOT)/rtl/,tutti_logic.sv tutti_tune.sv tutti_trim.sv)
export SDC_FILE = $(TUTTI_FLOW_DIR)tutti_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The core is given by its corners, since rows snap to 2.72 um. At 72 um the logic filled 76% of
# it and the router needed five minutes, so the core is 102 um.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 4 4 106 106

# Both corners repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TUTTI_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TUTTI_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Port buffers are buf_2 rather than the default delay cells, which cost 0.3 to 0.5 ns each at slow.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# One buffer type serves a tree of a few dozen sinks, and cts skips characterising the whole list.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4
