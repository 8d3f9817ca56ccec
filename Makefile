SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup gmid plots datasheet-plots dac rtl layout lock crossings mismatch drift test pytest signoff pending clean

all: gmid rtl plots

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gmid: setup
	$(PY) tools/gmid.py

plots: gmid layout
	$(PY) tools/plot_gmid.py
	$(PY) layout/integrator.py --plot doc/plots/integrator_layout.png

# after `make test`: the datasheet's curves from the sign-off run's bench folders
datasheet-plots: setup
	$(PY) tools/plot_datasheet.py build/signoff/arbitune

layout: setup
	$(PY) layout/integrator.py

dac: setup
	$(PY) tools/dac_netlist.py

rtl: build/rtl/tuner.vvp

build/rtl/tuner.vvp: rtl/tuner.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

lock: setup rtl layout
	signoff sim signoff/arbitune.toml lock --corner tt

CROSSINGS := ss_hot,ff_cold,ff_hot_low,ff_hot_rc_high,sf_high,sf_low,fs_high,fs_low,ss_cold_high_vdd,ss_hot_high_vdd,ff_cold_low_vdd,ff_hot_1v75
CROSSING_BENCHES := vsbuf_loop cmfb_loop bias_start integrator_phase hd3 trim

# outside CI: each block's shortest bench, the hd3 bench with its margins, common-mode swings and lock point, and the
# trim bench with its test mode and whole search at the crossings of the ranges, three corners at a
# time (set when each trim run held three whole-circuit transients of about 0.7 GB at once and seven
# together ran this 24 GB machine out of memory; a trim run now holds one at a time)
crossings: setup rtl layout
	mkdir -p build/crossings
	set -o pipefail; signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 3 --out build/crossings/run \
		2>&1 | tee build/crossings/record.txt

# outside CI: the ten mismatch samples of the ac bench at the slow and fast corners
mismatch: setup rtl layout
	mkdir -p build/mismatch
	set -o pipefail; signoff sim signoff/arbitune.toml ac --corner slow_cold,fast_hot --samples 10 --out build/mismatch/run \
		2>&1 | tee build/mismatch/record.txt

# outside CI: f_o with the searched code frozen from -40 to 105 C and 1.7 to 1.9 V
drift: setup rtl layout
	mkdir -p build/drift
	set -o pipefail; signoff sim benches/drift.toml drift --corner slow_cold,tt,fast_hot --out build/drift/run \
		2>&1 | tee build/drift/record.txt

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: setup gmid rtl layout
	status=0; \
	$(PY) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
