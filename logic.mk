# SAR control logic build

PDK_ROOT ?= /opt/pdk
LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/sar_logic.sv
LOGIC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY := $(LOGIC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELL_SPICE := $(LOGIC_HD)/spice/sky130_fd_sc_hd.spice

# Multi-power-domain and probe cells stay out, as in the kit's own flow
LOGIC_DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*

LOGIC_YOSYS := read_slang $(LOGIC_RTL); \
	synth -top sar_logic -flatten; \
	dfflibmap -liberty $(LOGIC_LIBERTY) $(LOGIC_DONT_USE); \
	opt; \
	abc -liberty $(LOGIC_LIBERTY) $(LOGIC_DONT_USE); \
	opt_clean -purge; \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	opt_clean -purge; \
	tee -o $(LOGIC_BUILD)/sar_logic_stat.txt stat -liberty $(LOGIC_LIBERTY); \
	write_verilog -noattr $(LOGIC_BUILD)/sar_logic_synth.v

.PHONY: logic-cosim logic-synth logic-netlist

logic-cosim: $(LOGIC_BUILD)/sar_logic.vvp
logic-synth: $(LOGIC_BUILD)/sar_logic_synth.v
logic-netlist: spice/sar_logic.spice

# Compile for d_cosim
$(LOGIC_BUILD)/sar_logic.vvp: $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Synthesize to kit cells
# TMPDIR is short because abc hangs on a long one.
$(LOGIC_BUILD)/sar_logic_synth.v: $(LOGIC_RTL) logic.mk
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/sar_logic_synth.log -p '$(LOGIC_YOSYS)'

# Type out the kit-cell netlist
spice/sar_logic.spice: $(LOGIC_BUILD)/sar_logic_synth.v scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py $< $(LOGIC_CELL_SPICE) $@ \
		--source $(LOGIC_RTL) --rename ref_on=ref \
		--ports "clk pd comp sample reset_ref ref[7:0] gnd[7:0] latch data[7:0] eoc vdd vss"
