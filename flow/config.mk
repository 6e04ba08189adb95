export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_therm.sv $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export CTRL_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The slow Liberty (1.60 V, -40 C) is a little harsher than ss_cold, and the fast one (1.95 V, 100 C) is the
# kit's nearest to ff_hot.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# REPAIR
# dlygate4sd3_1 holds a PMOS whose model parameters are invalid at ss, which stops ngspice on the routed netlist.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd3_1
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# RUN
export OR_SEED = 1
export NUM_CORES = 1
