# Tautap receive slice
PYTHON ?= python3
CONFIG := signoff/tautap.toml
CORNER ?= tt

.PHONY: help lane blocks tap channel offset ffe_op test check plots clean netlists

help:
	@echo "make lane     run the transistor lane at CORNER (default tt) through signoff sim"
	@echo "make test     run the pytest suite"
	@echo "make check    run the tests, then the whole sign-off"
	@echo "make plots    redraw the committed PNG plots"

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

blocks tap channel offset ffe_op:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)

plots:
	$(PYTHON) benches/plot_channel.py
	$(PYTHON) benches/plot_lane.py

clean:
	rm -rf build

netlists:
	cd circuits/generators && $(PYTHON) sampler_gen.py ../sampler.spice ../error_sampler.spice
	cd circuits/generators && $(PYTHON) demux_gen.py ../demux.spice
	cd circuits/generators && $(PYTHON) dac_gen.py ../threshold_dac.spice
