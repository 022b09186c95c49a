# asar8 build and test

PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all tables dac layout plot test pytest signoff pending clean

all: logic-cosim spice/sar_logic.spice spice/dac_array.spice layout

include logic.mk

# Regenerate the DAC array netlist
spice/dac_array.spice: scripts/gen_dac_array.py
	$(PYTHON) scripts/gen_dac_array.py --output $@

# Draw the comparator core
layout: build/gds/core.gds

build/gds/core.gds: scripts/draw_core.py
	$(PYTHON) scripts/draw_core.py --output $@

# Plot the core layout for the documents, with KLayout's Python
plot: doc/core_layout.png

doc/core_layout.png: build/gds/core.gds scripts/plot_core.py
	$(KLAYOUT_PYTHON) scripts/plot_core.py --gds $< --output $@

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

clean:
	rm -rf build
