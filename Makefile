# wrapsafe biquad
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
SIGNOFF_CONFIGS := $(filter-out $(LOCKED),$(CONFIGS))

.PHONY: setup rtl test check signoff sim hazard clean

setup:
	bash scripts/setup.sh

rtl: build/rtl/biquad_cal.vvp

# The logic's image holds that one module, because d_cosim takes the ports
# of the first top-level module it finds.
build/rtl/biquad_cal.vvp: rtl/biquad_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -s biquad_cal -o $@ rtl/biquad_cal.sv

build/rtl/biquad_cal_tb.vvp: tests/rtl/biquad_cal_tb.sv rtl/biquad_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s biquad_cal_tb -o $@ tests/rtl/biquad_cal_tb.sv rtl/biquad_cal.sv

# Project's own tests: measurement code and the logic in Icarus
check: rtl build/rtl/biquad_cal_tb.vvp
	vvp -n build/rtl/biquad_cal_tb.vvp
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: check signoff

sim: rtl
	signoff sim signoff/biquad.toml calibration --corner tt

clean:
	rm -rf build

# Recovery at tt with and without the clamps, recorded in doc/hazard.rst
hazard:
	bash scripts/hazard.sh
