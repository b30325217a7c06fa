# Integrate-and-fire neuron on sky130

SIGNOFF ?= signoff
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
LAYOUT_SCRIPTS := $(filter-out layout/primitives.py layout/neuron.py,$(wildcard layout/*.py))

.PHONY: neuron bench check test signoff layout pngs crossings rate codes datasheet rate_plot

# neuron at the test setting, typical corner; the benches run the drawn neuron's extraction
neuron: layout
	$(SIGNOFF) sim signoff/neuron.toml neuron --corner tt

# one bench at one corner, for example make bench BENCH=threshold CORNER=ss_cold
bench: layout
	$(SIGNOFF) sim signoff/neuron.toml $(BENCH) --corner $(CORNER)

check: test layout signoff

# every drawn block, from its klayout.db script into build/gds; the neuron reads the blocks' GDS, so it comes last
layout: $(VENV)/bin/python
	@mkdir -p build/gds
	@for script in $(LAYOUT_SCRIPTS); do \
		echo "== $$script"; \
		$(VENV)/bin/python $$script || exit 1; \
	done
	@echo "== layout/neuron.py"
	@$(VENV)/bin/python layout/neuron.py

# plots of every drawn block for the documentation
pngs: $(VENV)/bin/python
	@for gds in build/gds/*.gds; do \
		$(VENV)/bin/python scripts/layout_png.py $$(basename $$gds .gds) || exit 1; \
	done

# test tools in a local environment
$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q tests

# The verdict is the last line of each run. Only SIGNOFF PASS is signed off;
# SIGNOFF OPEN exits 0 with the open items listed in signoff/pending.
signoff:
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# corner crossings on the extracted blocks, outside CI; the table is recorded in doc/corners.md
CROSSINGS := ss_1v62_0c,ss_1v62_70c,ss_1v98_0c,ss_1v98_70c,ff_1v62_0c,ff_1v62_70c,ff_1v98_0c,ff_1v98_70c,ss_low_rc,ff_high_rc
crossings:
	$(SIGNOFF) sim benches/crossings/crossings.toml cmp_ramp synapse leak reset spike_driver inv1_trip arrays threshold neuron \
		--corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings
	cat build/crossings/spec/table.md
	@# the headroom bench reads device currents, which only the schematic names
	$(SIGNOFF) sim benches/crossings/crossings.toml cmp_headroom --schematic --corner $(CROSSINGS) -j 4 --out build/crossings_headroom
	cat build/crossings_headroom/spec/table.md

# datasheet curves: recorded runs into doc/data, then plots into doc/; outside CI
$(VENV)/.doc: $(VENV)/bin/python requirements-doc.txt
	$(VENV)/bin/pip install -q -r requirements-doc.txt
	touch $@

datasheet: $(VENV)/.doc
	$(VENV)/bin/python scripts/datasheet.py collect
	$(VENV)/bin/python scripts/datasheet.py plot

# the rate plot alone, from doc/data after make rate
rate_plot: $(VENV)/.doc
	$(VENV)/bin/python scripts/datasheet.py rate

# operating-range sweeps, outside CI; tables in build/ and doc/operating_range.md
RATE_CORNERS ?= tt,ss_cold,ff_hot
CODES_CORNERS ?= tt
JOBS ?= 2
rate:
	$(SIGNOFF) sim signoff/neuron.toml rate --corner $(RATE_CORNERS) --at reset=60,120 --at steer=0,1 -j $(JOBS) --out build/rate
	python3 scripts/sweep_tables.py rate build/rate \
		--note "made by make rate RATE_CORNERS=$(RATE_CORNERS) JOBS=$(JOBS) at commit $$(git describe --always --dirty)"
	cp build/rate.csv build/rate_summary.csv doc/data/

# Each set of corners keeps its own folder under build/codes, because the
# three corners together take about 45 minutes; the table gathers them all.
comma := ,
codes:
	$(SIGNOFF) sim signoff/neuron.toml codes --corner $(CODES_CORNERS) --at threshold=0.5,0.7,0.9 --at reset=60,120 -j $(JOBS) \
		--out build/codes/$(subst $(comma),_,$(CODES_CORNERS))
	python3 scripts/sweep_tables.py codes build/codes
	cp build/codes.csv doc/data/
