# nascent-gain build and checks

PYTHON_BOOT ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Post scripts call python3, which must be the project's environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build venv test sim check hbt-table layout layout-rules layout-png extract crossings clean

all: build

# Logic for d_cosim
build: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv
	@echo "building cal_ctrl for d_cosim"
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv

# Python environment
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BOOT) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Unit tests and the controller's Icarus bench
test: build venv
	$(PYTHON) -m pytest tests -q
	bash tests/logic/run.sh

# Whole chain at typical
sim: build venv
	signoff sim signoff/preamp.toml chain --corner tt

# HBT sizing table
hbt-table: venv
	$(PYTHON) tools/hbt_table.py --out doc/hbt_table.md

# Gain core layout
layout: build/layout/gain_core.gds

build/layout/gain_core.gds: layout/gain_core.py layout/pcell.py $(VENV)/.installed
	$(PYTHON) layout/gain_core.py

# Own measurement of LU.b and the wide-line spacing on the core
layout-rules: build/layout/gain_core.gds
	$(PYTHON) tools/layout_rules.py build/layout/gain_core.gds gain_core

# Layout picture for the datasheet
layout-png: build/layout/gain_core.gds
	$(PYTHON) tools/layout_png.py build/layout/gain_core.gds gain_core doc/gain_core_layout.png

# Gain core extraction with the schematic's self-heating setting
# signoff writes each extracted npn13G2 with nx alone, which drops the schematic's
# selft=0 and turns self-heating on. Restore it, and fail if any unit is missed.
extract: build/pex/gain_core.spice

build/pex/gain_core.spice: build/layout/gain_core.gds ip/gain_core.spice
	signoff extract signoff/gain_core.toml gain_core -D pex=
	mkdir -p build/pex
	sed 's/ npn13g2 nx=1$$/ npn13g2 nx=1 selft=0/' build/extracted/gain_core.spice > $@
	test "$$(grep -ci ' npn13g2 ' $@)" -eq "$$(grep -c ' npn13g2 nx=1 selft=0$$' $@)"

# Crossings of the specification's ranges, outside CI
# Run every bench through, and fail at the end if any run failed
crossings: build venv layout extract
	@status=0; \
	for bench in ac noise headroom loop comparator level_shift shunt calibrate; do \
		echo "crossings of bench $$bench"; \
		signoff sim crossings/crossings.toml $$bench || status=1; \
	done; \
	exit $$status

# Everything CI runs
check: build venv test layout layout-rules extract
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
