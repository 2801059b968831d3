CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BUILD   := build
PYTHON  := build/venv/bin/python

.PHONY: setup rtl layout top check measure-tests signoff pending crossings comparator layout-png clean

# SET-UP
setup:
	bash tools/setup.sh

# BUILD FROM SOURCE
rtl: $(BUILD)/rtl/trim_sar.vvp

$(BUILD)/rtl/trim_sar.vvp: rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -s trim_sar_cosim -o $@ $^

# DRAWN CORE
# balun, quad and if_load, one GDS each
layout:
	PYTHONPYCACHEPREFIX=$(BUILD)/pycache $${PYTHON_EXE:-python3} layout/draw_core.py $(BUILD)/layout

# pictures of the drawn cells for the documents
layout-png: layout
	klayout -zz -r layout/render_core.py

# MAIN JOB
# The whole macro at typical: reset, trim search, then the conversion gain.
top: rtl layout
	signoff sim signoff/spire_mix.toml top --corner tt

# RECORDS OUTSIDE CI
# Each block's shortest bench at the crossed corners of the specification's
# ranges, one folder a corner; doc/crossings.rst keeps the figures.
CROSSED := slow_cold fast_hot_low ff_wcs ss_bcs sf fs
CROSSING_BENCHES := headroom mix_short dac comparator lo_pulse startup

crossings: rtl layout
	@for corner in $(CROSSED); do \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    --out $(BUILD)/crossings/$$corner || exit 1; \
	done

# comparator offset sigma, 20 mismatch samples at each corner
comparator:
	signoff sim signoff/spire_mix.toml comparator --corner tt,slow_cold,fast_hot --out $(BUILD)/comparator

# TESTS
measure-tests:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: rtl measure-tests signoff pending

clean:
	rm -rf $(BUILD)

include flow/flow.mk
include model/model.mk
include doc/plots.mk
