export DESIGN_NAME = eldcol_bist
export DESIGN_NICKNAME = eldcol_bist
export PLATFORM = sky130hd

DESIGN_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(DESIGN_DIR)/eldcol_bist.sv
export SDC_FILE = $(DESIGN_DIR)/eldcol_bist.sdc
export SYNTH_HDL_FRONTEND = slang

# the timing repair after the tree reads the SDC again, and SDC_FILE is gone by then
export BIST_SDC_FILE = $(SDC_FILE)

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# at 1.60 V the kit's cells are slower cold, so the -40 C view bounds 0 to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export POST_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/post_grt.tcl
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

export OR_SEED = 1
export NUM_CORES = 2
