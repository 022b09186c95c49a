# asar8 build and test

PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all flow tables dac layout plot datasheet-plots test pytest signoff pending clean crossings wiring

all: logic-cosim flow spice/sar_logic.spice spice/sar_logic10.spice spice/dac_array.spice layout lef

include logic.mk

# Place and route the control logic at both widths, into build/flow and build/flow10
flow: $(LOGIC_ROUTED)/6_final.v $(LOGIC10_ROUTED)/6_final.v

# Regenerate the DAC array netlist
spice/dac_array.spice: scripts/gen_dac_array.py
	$(PYTHON) scripts/gen_dac_array.py --output $@

# Draw every analog leaf, one script a cell
LAYOUT_CELLS := $(basename $(notdir $(filter-out layout/shapes.py,$(wildcard layout/*.py))))

layout: $(foreach cell,$(LAYOUT_CELLS),build/gds/$(cell).gds)

build/gds/%.gds: layout/%.py layout/shapes.py
	$(PYTHON) layout/$*.py --output $@

# The lsb_array draws with the array's unit, metals and devices
build/gds/lsb_array.gds: layout/dac_array.py

# Assemble the macro from the drawn leaves and the routed logic
build/gds/asar8.gds: $(foreach cell,core bias dac_array sample_switch,build/gds/$(cell).gds) $(LOGIC_ROUTED)/6_final.v

# Write the macro's LEF abstract with Magic
.PHONY: lef

lef: build/lef/asar8.lef

build/lef/asar8.lef: build/gds/asar8.gds layout/lef.tcl spice/asar8.spice
	LEF_CELL=asar8 LEF_GDS=$< LEF_OUTPUT=$@ LEF_SPICE=spice/asar8.spice \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl </dev/null

# Extract the macro and its leaves, and print the wiring between the blocks and its coupling
# to Z and Y (the values in benches/wires.inc)
wiring: all
	signoff extract signoff/macro.toml asar8
	signoff extract signoff/asar8.toml dac_array core sample_switch bias
	$(PYTHON) -m meas.wiring

# Plot the drawn cells and the routed logic for the documents, with KLayout's Python
plot: $(foreach cell,$(LAYOUT_CELLS),doc/$(cell)_layout.png) doc/logic_layout.png

doc/%_layout.png: build/gds/%.gds scripts/plot_layout.py
	$(KLAYOUT_PYTHON) scripts/plot_layout.py --gds $< --output $@

doc/logic_layout.png: $(LOGIC_ROUTED)/6_final.v scripts/plot_layout.py
	$(KLAYOUT_PYTHON) scripts/plot_layout.py --gds $(LOGIC_ROUTED)/6_final.gds --output $@ --width 480 --no-text

# Remake the datasheet's plots from nominal runs at tt: the converter on transistors,
# the model's ramp and tone, then asar10's ramp and tone at 10 bits
PLOT_RUNS := build/plots

datasheet-plots: all
	signoff sim signoff/asar8.toml convert --corner tt -j 1 --out $(PLOT_RUNS)/convert
	signoff sim signoff/asar8.toml ramp --corner tt --samples 0 -j 1 --out $(PLOT_RUNS)/ramp
	signoff sim signoff/asar8.toml digitize --corner tt --samples 0 -j 1 --out $(PLOT_RUNS)/digitize
	$(PYTHON) scripts/plot_datasheet.py \
		--convert $(PLOT_RUNS)/convert/spec/convert/tt/convert.txt \
		--convert-run "convert at tt, extracted, wiring between blocks from the macro's extraction" \
		--ramp $(PLOT_RUNS)/ramp/spec/ramp/tt/ramp_inputs.txt $(PLOT_RUNS)/ramp/spec/ramp/tt/ramp_codes.txt \
		--ramp-run "ramp at tt, model from extracted block runs, no mismatch" \
		--tone $(PLOT_RUNS)/digitize/spec/digitize/tt/tone_codes.txt --cycles 205 \
		--tone-run "digitize at tt, model from extracted block runs, no mismatch"
	signoff sim signoff/asar10.toml ramp10 --corner tt --samples 0 -j 1 --out $(PLOT_RUNS)/ramp10
	signoff sim signoff/asar10.toml digitize10 --corner tt --samples 0 -j 1 --out $(PLOT_RUNS)/digitize10
	$(PYTHON) scripts/plot_datasheet.py --bits 10 --sample-rate 166666.667 \
		--ramp $(PLOT_RUNS)/ramp10/spec/ramp10/tt/ramp_inputs.txt $(PLOT_RUNS)/ramp10/spec/ramp10/tt/ramp_codes.txt \
		--ramp-run "ramp10 at tt, asar10 model from extracted block runs, no mismatch" \
		--tone $(PLOT_RUNS)/digitize10/spec/digitize10/tt/tone_codes.txt --cycles 205 \
		--tone-run "digitize10 at tt, asar10 model from extracted block runs, no mismatch"

# Rebuild the sizing tables from ngspice sweeps
tables:
	$(PYTHON) scripts/sizing_tables.py --out tables

# Run the unit tests, then sign-off on every configuration, and list the open items
test: all
	@status=0; $(MAKE) --no-print-directory -k pytest signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Crossings of the supply and temperature range, and the budgets at the signoff corners
CROSSING_CORNERS := fast_hot_low slow_cold_fast_passives fast_hot_slow_passives slow_hot
CROSSING_BENCHES := switch_ron switch_leak dac_settle dac_levels dac_weight core_headroom match convert
BUDGET_CORNERS := tt slow_cold fast_hot
BUDGET_BENCHES := match switch_leak dac_weight
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log)) \
	$(foreach corner,$(BUDGET_CORNERS),$(foreach bench,$(BUDGET_BENCHES),build/crossings/$(corner)/$(bench).log))
CROSSING_INPUTS := crossings/asar8.toml signoff/asar8.toml signoff/asar8.limits.toml $(foreach cell,$(LAYOUT_CELLS),build/gds/$(cell).gds) \
	$(wildcard spice/*.spice benches/*.sp benches/*.inc) meas/capture.py $(LOGIC_BUILD)/sar_logic.vvp

crossings: doc/crossings.rst

doc/crossings.rst: scripts/gather_crossings.py $(CROSSING_LOGS)
	$(PYTHON) scripts/gather_crossings.py --logs build/crossings --output $@

# Run one bench at one corner on one core, keep its log whatever the verdict
build/crossings/%.log: $(CROSSING_INPUTS)
	@mkdir -p $(@D)
	@corner=$(notdir $(@D)); bench=$(basename $(@F)); \
	config=$(if $(filter $(notdir $(@D)),$(BUDGET_CORNERS)),signoff/asar8.toml,crossings/asar8.toml); \
	samples='$(if $(filter match,$(basename $(@F))),--samples 0)'; \
	echo "signoff sim $$config $$bench --corner $$corner $$samples"; \
	echo "signoff sim $$config $$bench --corner $$corner $$samples -j 1" > $@.part; \
	signoff sim $$config $$bench --corner $$corner $$samples -j 1 --out build/crossings/$$corner/$$bench >> $@.part 2>&1; \
	echo "exit status $$?" >> $@.part; \
	mv $@.part $@

clean:
	rm -rf build
