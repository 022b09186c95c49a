# asar8 control logic, ORFS design configuration

export LOGIC_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(LOGIC_FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

# Sources and constraints
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(LOGIC_FLOW_DIR)/no_res_pin.tcl
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc
export LOGIC_SDC = $(LOGIC_FLOW_DIR)/constraint.sdc

# ABC takes its delay target in ps, and the stock flow hands it the SDC's figure,
# which is in ns here, so without this ABC is asked for 500 ps (-D 500.0 in the
# synthesis log). A run without it gave the same routed netlist, so this only
# keeps ABC's target right.
export ABC_CLOCK_PERIOD_IN_PS = 500000

# Corners nearest the specification's ss 1.62 V -40 C and ff 1.98 V 125 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.75
export IO_CONSTRAINTS = $(LOGIC_FLOW_DIR)/pins.tcl

# Keep the netlist small for the transistor benches, which simulate it cell by cell.
# Every output drives kit inverters and buffers a few microns away, so the ports
# get no buffers, and the tree for 19 flip-flops needs no 16x clock buffers.
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# Timing repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# Repair timing after the tree with the port delays sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)/post_cts.tcl

# Pad the tie cell before each legalisation
export PRE_DETAIL_PLACE_TCL = $(LOGIC_FLOW_DIR)/pad_ties.tcl
export PRE_CTS_TCL = $(LOGIC_FLOW_DIR)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LOGIC_FLOW_DIR)/pad_ties.tcl

# Tools from the path, the ones that the timing bench runs
export OPENROAD_EXE := $(shell command -v openroad)
export OPENSTA_EXE := $(shell command -v sta)
export YOSYS_EXE := $(shell command -v yosys)
