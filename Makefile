CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BUILD   := build
PYTHON  := build/venv/bin/python

.PHONY: setup rtl layout top check measure-tests signoff pending clean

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

# MAIN JOB
# The whole macro at typical: reset, trim search, then the conversion gain.
top: rtl
	signoff sim signoff/spire_mix.toml top --corner tt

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
