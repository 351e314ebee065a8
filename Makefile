# wrapsafe biquad
SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
SIGNOFF_CONFIGS := $(filter-out $(LOCKED) signoff/crossings.toml,$(CONFIGS))
# The kit's PCells need klayout.db, which the EDA image's Python has
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_CELLS := ota clamp bias
GDS := $(CORE_CELLS:%=build/gds/%.gds)

.PHONY: setup rtl layout rules test check signoff sim flow hazard crossings picture datasheet clean ramp settings

# Set-up runs once a build folder, before anything that needs its tools, so
# that every target works from a fresh clone. make setup repeats it.
SETUP := build/setup.done

setup:
	rm -f $(SETUP)
	$(MAKE) --no-print-directory $(SETUP)

$(SETUP): scripts/setup.sh
	bash scripts/setup.sh
	mkdir -p build && touch $@

rtl: build/rtl/biquad_cal.vvp

# The logic's image holds that one module, because d_cosim takes the ports
# of the first top-level module it finds.
build/rtl/biquad_cal.vvp: rtl/biquad_cal.sv | $(SETUP)
	mkdir -p build/rtl
	iverilog -g2012 -s biquad_cal -o $@ rtl/biquad_cal.sv

build/rtl/biquad_cal_tb.vvp: tests/rtl/biquad_cal_tb.sv rtl/biquad_cal.sv | $(SETUP)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s biquad_cal_tb -o $@ tests/rtl/biquad_cal_tb.sv rtl/biquad_cal.sv

# Drawn core, one GDS a cell
layout: $(GDS)

$(GDS) &: scripts/layout.py | $(SETUP)
	$(LAYOUT_PYTHON) scripts/layout.py build/gds $(CORE_CELLS)

# Our own measurement of LU.b and the wide-metal spacing rules
rules: layout
	$(LAYOUT_PYTHON) scripts/rules.py $(GDS)

# Project's own tests: measurement code, the logic in Icarus, our rule check
check: rtl build/rtl/biquad_cal_tb.vvp rules
	vvp -n build/rtl/biquad_cal_tb.vvp
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, because the
# filter's calibration transients set the time and the core's checks fit
# beside them. nproc counts only the cores that taskset leaves to the run.
JOBS ?= $(shell nproc)

signoff: rtl layout
	@mkdir -p build/logs; pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  signoff run -j $(JOBS) $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: check signoff

# The main job. signoff prints nothing until the transient ends.
sim: rtl layout
	@echo "sim: calibration of the filter at tt from power-up with its logic, on the drawn core"
	@echo "sim: one ngspice thread, about 16 minutes, with nothing printed until it ends"
	signoff sim signoff/biquad.toml calibration --corner tt

# Calibration with a 1 ms supply ramp at fast_hot, recorded in the design review
ramp: rtl layout
	bash scripts/calibration_runs.sh ramp

# Calibration with the deck's simulator settings and the configuration's, every corner
settings: rtl layout
	bash scripts/calibration_runs.sh settings

# Logic through the kit's OpenROAD flow into build/flow
flow: | $(SETUP)
	env -u SIGNOFF_DIR $(PYTHON) benches/flow.py

clean:
	rm -rf build

# Map of the oscillatory mode on transistors and on the model, and the runs
# behind the rest of doc/hazard.rst
hazard: rtl layout
	bash scripts/hazard.sh

# Block and filter benches at the crossings, recorded by hand in doc/crossings.rst
crossings: rtl layout
	bash scripts/crossings.sh

# Picture of the drawn core for the datasheet
picture: layout
	$(LAYOUT_PYTHON) scripts/layout_picture.py build/gds doc/images/core_layout.png

# Datasheet and its curves from the runs that doc/datasheet.runs.json names
datasheet: | $(SETUP)
	$(PYTHON) scripts/datasheet.py --extracted build/signoff/biquad --core build/signoff/core \
	  --schematic build/schematic --hazard build/hazard --runs doc/datasheet.runs.json
