# asar10 control logic, ORFS design configuration

# Start from the asar8 configuration
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NAME = sar_logic10
export DESIGN_NICKNAME = sar_logic10

# The 10-bit top keeps res, so the asar8 hook that drops it is not run
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_logic.sv $(LOGIC_FLOW_DIR)/sar_logic10.sv
export SYNTH_CANONICALIZE_TCL =

export IO_CONSTRAINTS = $(LOGIC_FLOW_DIR)/pins10.tcl

# Build the clock tree without a dummy load cell. With one, CTS balanced a leaf
# net with a 16x inverter (bufinv_16) whose output drives nothing, which the
# transistor benches would simulate for no use. The other arguments are the
# stock flow's with the asar8 buffer list.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list {$(CTS_BUF_LIST)}
