# Tautap receive slice
CONFIG := signoff/tautap.toml
CORNER ?= tt
VENV := .venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON ?= python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: help venv lane lane_reset blocks tap channel offset ffe_op logic test lint check plots clean netlists cases

help:
	@echo "make lane     run the transistor lane at CORNER (default tt) through signoff sim"
	@echo "make test     run the pytest suite, the RTL lint and the synthesis check"
	@echo "make check    run the tests, then the whole sign-off"
	@echo "make plots    redraw the committed PNG plots"
	@echo "make cases    record the logic bench's model parameters from a tt blocks run"

# Build the pinned Python environment once, and again when the pins change
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER)

# The lane from a plain reset in place of the preload: a listed case that must show errors
lane_reset: venv
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/slice.py lane_reset

blocks tap channel offset ffe_op logic: venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: venv lint
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)

plots: venv
	$(PYTHON) benches/plot_channel.py
	$(PYTHON) benches/plot_lane.py
	$(PYTHON) benches/plot_training.py
	$(PYTHON) benches/plot_margin.py
	$(PYTHON) benches/plot_step.py

include rtl/rtl.mk
include benches/cases.mk
include benches/ring_step.mk

clean:
	rm -rf build

netlists: venv
	cd circuits/generators && ../../$(PYTHON) sampler_gen.py ../sampler.spice ../error_sampler.spice
	cd circuits/generators && ../../$(PYTHON) demux_gen.py ../demux.spice
	cd circuits/generators && ../../$(PYTHON) dac_gen.py ../threshold_dac.spice
