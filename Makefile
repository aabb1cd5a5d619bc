# nascent-gain build and checks

PYTHON_BOOT ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Post scripts call python3, which must be the project's environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build loads venv test sim check hbt-table layout layout-rules layout-png extract crossings datasheet model linearity spectrum calibration-statistics logic-flow clean

all: build

# Logic for d_cosim, the Verilog-A model and the loaded schematic blocks
build: build/rtl/cal_ctrl.vvp build/model/preamp.osdi loads

# The controller instantiates two kit cells, whose models come from the kit.
build/rtl/cal_ctrl.vvp: rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv tools/kit_cells.py
	@echo "building cal_ctrl for d_cosim"
	mkdir -p build/rtl
	python3 tools/kit_cells.py build/rtl/kit_cells.v
	iverilog -g2012 -o $@ rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv build/rtl/kit_cells.v

# Schematic blocks with their estimated wire loads
# Every block that is not drawn is simulated from a copy with a capacitor on each
# net, from the route lengths in ip/wire_loads. The drawn gain core has no table.
SCHEMATIC_BLOCKS := bias trim_dac shunt swap comparator level_up level_down preamp

loads: $(SCHEMATIC_BLOCKS:%=build/loaded/%.spice)

build/loaded/%.spice: ip/%.spice ip/wire_loads/%.txt tools/wire_loads.py tools/stress.py $(VENV)/.installed
	$(PYTHON) tools/wire_loads.py $< ip/wire_loads/$*.txt $@

# Verilog-A model of the amplifier
model: build/model/preamp.osdi

build/model/preamp.osdi: model/preamp.va
	@echo "building the amplifier model"
	mkdir -p build/model
	openvaf model/preamp.va -o $@

# Long records on the model, outside CI
# Each reads the parameters of the last model bench run at tt.
MODEL_PARAMETERS := build/signoff/preamp.sim.model/spec/model/tt/model_parameters.txt

$(MODEL_PARAMETERS): build/model/preamp.osdi build/pex/gain_core.spice $(VENV)/.installed
	signoff sim signoff/preamp.toml model --corner tt

linearity: build/model/preamp.osdi venv $(MODEL_PARAMETERS)
	$(PYTHON) tools/model_records.py linearity --parameters $(MODEL_PARAMETERS) --out doc/records/linearity.txt

spectrum: build/model/preamp.osdi venv $(MODEL_PARAMETERS)
	$(PYTHON) tools/model_records.py spectrum --parameters $(MODEL_PARAMETERS) --out doc/records/spectrum.txt

# The comparator's sigma is the comparator_offset row's one-sigma figure of the
# last full sign-off run at fast_hot, the largest of its corners.
COMPARATOR_SIGMA := 1.57e-3
COMPARATOR_SOURCE := the comparator_offset row at fast_hot in the last full sign-off run, under Results in the project overview

calibration-statistics: build/model/preamp.osdi venv $(MODEL_PARAMETERS)
	$(PYTHON) tools/model_records.py calibration --parameters $(MODEL_PARAMETERS) \
		--comparator-sigma $(COMPARATOR_SIGMA) --comparator-source "$(COMPARATOR_SOURCE)" \
		--out doc/records/calibration_statistics.txt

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

# Datasheet plots from the last sign-off run and the model's linearity record
# Run make check first, which leaves build/signoff/preamp.
datasheet: venv layout-png
	$(PYTHON) tools/datasheet_plots.py build/signoff/preamp --linearity doc/records/linearity.txt --out doc

# Gain core extraction with the schematic's self-heating setting
# signoff writes each extracted npn13G2 with nx alone, which drops the schematic's
# selft=0 and turns self-heating on. Restore it, and fail if any unit is missed.
# Then drop the edge dummies, whose four terminals all sit on one net. They carry
# no current or charge, but their internal nodes hang on gmin alone, which stops
# ngspice's plain Newton and gmin stepping on the static operating point.
# Merge the parallel fingers of each MOS device into one device of as many fingers,
# as Magic's own merge option would, because a PSP instance a finger more than
# doubled the time of a calibration run. Mismatch then draws once a device, as it
# does on the schematic.
# Last, add the wiring resistors computed from the drawn GDS, which the capacitance-only
# extraction misses, and print them with the pair capacitances. They cover the input
# path, the S1 and S2 emitters and the load nets ap, an, outp and outn, and the tool
# fails if the units it moves differ in number from the units it traced in the GDS.
extract: build/pex/gain_core.spice

build/pex/gain_core.spice: build/layout/gain_core.gds ip/gain_core.spice tools/merge_fingers.py tools/core_wiring.py $(VENV)/.installed
	signoff extract signoff/gain_core.toml gain_core -D pex=
	mkdir -p build/pex
	sed 's/ npn13g2 nx=1$$/ npn13g2 nx=1 selft=0/' build/extracted/gain_core.spice > $@.selft
	test "$$(grep -ci ' npn13g2 ' $@.selft)" -eq "$$(grep -c ' npn13g2 nx=1 selft=0$$' $@.selft)"
	awk '$$6 == "npn13g2" && $$2 == $$3 && $$3 == $$4 && $$4 == $$5 { dropped++; next } { print } \
		END { print "dropped " dropped + 0 " npn13G2 units with every terminal on one net" > "/dev/stderr" }' $@.selft > $@.new
	$(PYTHON) tools/merge_fingers.py $@.new
	$(PYTHON) tools/core_wiring.py rewrite build/layout/gain_core.gds $@.new
	mv $@.new $@
	rm $@.selft

# Crossings of the specification's ranges, outside CI
# Run every bench through, and fail at the end if any run failed
crossings: build venv layout extract
	@status=0; \
	for bench in ac noise bias_point headroom loop comparator level_shift shunt calibrate; do \
		echo "crossings of bench $$bench"; \
		signoff sim crossings/crossings.toml $$bench || status=1; \
	done; \
	exit $$status

# Controller through the stock OpenROAD flow, in build/logic_flow
logic-flow:
	python3 tools/logic_flow.py

# Everything CI runs
check: build venv test layout layout-rules extract
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "open items of signoff/pending, not signed off:"
	@sed 's/^/    /' signoff/pending

clean:
	rm -rf build
