SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup gmid plots dac rtl lock test pytest signoff pending clean

all: gmid rtl plots

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gmid: setup
	$(PY) tools/gmid.py

plots: gmid
	$(PY) tools/plot_gmid.py

dac: setup
	$(PY) tools/dac_netlist.py

rtl: build/rtl/tuner.vvp

build/rtl/tuner.vvp: rtl/tuner.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

lock: setup rtl
	signoff sim signoff/arbitune.toml lock --corner tt

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup rtl
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: setup gmid rtl
	status=0; \
	$(PY) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
