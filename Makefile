SHELL   := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BUILD   := build
PYTHON  := build/venv/bin/python

.PHONY: setup rtl layout extracted top check measure-tests signoff pending crossings comparator layout-png clean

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

# Magic's netlists of the drawn cells with their exactly parallel fingers
# merged, which the extracted keys of signoff/spire_mix.toml name. Magic's
# netlist comes from each cell's own configuration, because the macro's names
# the merged file that does not exist yet in a fresh clone.
EXTRACTED_CELLS := balun quad

extracted: layout
	@for cell in $(EXTRACTED_CELLS); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	PYTHONPYCACHEPREFIX=$(BUILD)/pycache $(PYTHON) layout/extract.py $(BUILD)/extracted $(BUILD)/extracted_merged $(EXTRACTED_CELLS)

# pictures of the drawn cells for the documents
layout-png: layout
	klayout -zz -r layout/render_core.py

# MAIN JOB
# The whole macro at typical: reset, trim search, then the conversion gain.
top: rtl layout extracted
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

# Each run's wall time and CPU time (user and system of its children) go to
# the log, and their sums at the end.
SIGNOFF_TIMES := $(BUILD)/signoff_times.txt
TIME_SUM := awk '{wall += $$2; cpu += $$3 + $$4} END {printf "== signoff total: %.1f minutes wall, %.1f CPU-minutes\n", wall/60, cpu/60}'

signoff: rtl layout extracted
	@mkdir -p $(BUILD); : > $(SIGNOFF_TIMES); \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  TIMEFORMAT="$$config %R %U %S"; \
	  { time signoff run $$config 2>&3; } 3>&2 2>>$(SIGNOFF_TIMES); status=$$?; \
	  tail -n 1 $(SIGNOFF_TIMES) | awk '{printf "== %s: %.1f minutes wall, %.1f CPU-minutes\n", $$1, $$2/60, ($$3 + $$4)/60}'; \
	  if [ $$status != 0 ]; then $(TIME_SUM) $(SIGNOFF_TIMES); exit 1; fi; \
	done; \
	$(TIME_SUM) $(SIGNOFF_TIMES)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: rtl measure-tests signoff pending

clean:
	rm -rf $(BUILD)

include flow/flow.mk
include model/model.mk
include doc/plots.mk
include layout/fringe.mk
