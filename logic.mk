# SAR control logic build

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/sar_logic.sv
LOGIC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_CELL_SPICE := $(LOGIC_HD)/spice/sky130_fd_sc_hd.spice

# Place and route with the kit's OpenROAD flow, asar8's logic into build/flow and asar10's into build/flow10
LOGIC_FLOW := build/flow
LOGIC_ROUTED := $(LOGIC_FLOW)/results/sky130hd/sar_logic/base
LOGIC_FLOW_INPUTS := $(LOGIC_RTL) flow/run.sh flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/pad_ties.tcl flow/pins.tcl \
	flow/no_res_pin.tcl
LOGIC10_FLOW := build/flow10
LOGIC10_ROUTED := $(LOGIC10_FLOW)/results/sky130hd/sar_logic10/base
LOGIC10_FLOW_INPUTS := $(LOGIC_RTL) flow/sar_logic10.sv flow/run.sh flow/config.mk flow/config10.mk flow/constraint.sdc \
	flow/post_cts.tcl flow/pad_ties.tcl flow/pins10.tcl

.PHONY: logic-cosim logic-netlist

logic-cosim: $(LOGIC_BUILD)/sar_logic.vvp $(LOGIC_BUILD)/sar_logic10.vvp
logic-netlist: spice/sar_logic.spice spice/sar_logic10.spice

# Compile for d_cosim, at each width
$(LOGIC_BUILD)/sar_logic.vvp: $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

$(LOGIC_BUILD)/sar_logic10.vvp: $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -P sar_logic.WIDTH=10 -o $@ $<

# Run the flow from synthesis to the routed netlist
$(LOGIC_ROUTED)/6_final.v: $(LOGIC_FLOW_INPUTS)
	flow/run.sh $(LOGIC_FLOW)

$(LOGIC10_ROUTED)/6_final.v: $(LOGIC10_FLOW_INPUTS)
	flow/run.sh $(LOGIC10_FLOW) flow/config10.mk

# Type out the routed netlist as kit cells
spice/sar_logic.spice: $(LOGIC_ROUTED)/6_final.v scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py $< $(LOGIC_CELL_SPICE) $@ \
		--source "$< (make flow)" --rename ref_on=ref \
		--ports "clk pd comp sample reset_ref ref[7:0] gnd[7:0] latch data[7:0] eoc vdd vss"

spice/sar_logic10.spice: $(LOGIC10_ROUTED)/6_final.v scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py $< $(LOGIC_CELL_SPICE) $@ \
		--source "$< (make flow)" --rename ref_on=ref --name sar_logic10 \
		--ports "clk pd comp res sample reset_ref ref[9:0] gnd[9:0] latch data[9:0] eoc vdd vss"
