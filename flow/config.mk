export DESIGN_NAME = march_cminus
export PLATFORM    = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export VERILOG_FILES = $(PROJECT_DIR)/rtl/march_cminus.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/march_cminus.sdc

# the flow reads -period as picoseconds for abc, and the SDC is in nanoseconds
export ABC_CLOCK_PERIOD_IN_PS = 26040

# slow and fast libraries, as signoff judges them
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# timing repair after the tree runs in POST_CTS_TCL, where the SDC is read again so that port budgets follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BIST_SDC_FILE := $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
