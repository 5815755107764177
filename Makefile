SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG ?= signoff/csdac.toml
BENCH ?= dynamic
CORNER ?= tt

RTL := rtl/refresh_sequencer.sv rtl/thermometer_decoder.sv rtl/csdac_logic.sv

.PHONY: all build rtl deps test sim signoff pending plots boundary stall clean layout layout_png mismatch linearity-check fault-model

all: build

build: rtl layout

rtl: build/rtl/csdac_logic_gates.sp

# the benches run the logic as XSPICE gates and flip-flops inside ngspice
build/rtl/csdac_logic.json: $(RTL) rtl/synth.ys
	mkdir -p build/rtl
	yosys -q -s rtl/synth.ys -l build/rtl/synth.log

build/rtl/csdac_logic_gates.sp: build/rtl/csdac_logic.json csdac/logic_netlist.py
	$(PYTHON) -m csdac.logic_netlist $< $@

# the python packages that the benches and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore numpy pytest

test: deps build
	$(PYTHON) -m pytest -q tests

sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: deps build
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do $(SIGNOFF) run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

plots: build
	$(PYTHON) -m csdac.plots

# the last record segment in slots 14 and 15, across the boundaries into 15 and 16
boundary: deps build
	$(SIGNOFF) sim $(CONFIG) boundary --corner tt --out build/boundary

# one record segment's deck eight times side by side, twice, counting the runs that stop
stall: deps build
	$(SIGNOFF) sim $(CONFIG) stall --corner tt --out build/stall

# outside CI: 30 samples a corner on a seed that CI does not use
# MISMATCH_FLAGS=--schematic runs it on the schematic array, about three times faster
MISMATCH_SEED ?= 5
MISMATCH_SAMPLES ?= 30
MISMATCH_FLAGS ?=
mismatch: deps build
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) linearity --corner $$corner --samples $(MISMATCH_SAMPLES) \
	    --seed $(MISMATCH_SEED) $(MISMATCH_FLAGS) -j 3 --out build/mismatch-$$corner > build/mismatch-$$corner.log; \
	done
	PYTHONPATH=. $(PYTHON) benches/linearity.py --summary build/mismatch-tt build/mismatch-ss_cold build/mismatch-ff_hot

# outside CI: one run at ss_cold with nominal devices, comparing the composed code table
# with a loaded sweep of all 1024 codes in slot 16
linearity-check: deps build
	$(SIGNOFF) sim $(CONFIG) linearity_check --corner ss_cold -j 1 --out build/linearity-check

MAGIC ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# always redrawn, because it takes seconds and a fault patch changes the script
layout:
	rm -rf build/layout/draw
	mkdir -p build/layout/draw
	cd build/layout/draw && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/cell_array.tcl </dev/null
	test -s build/layout/draw/cell_array.gds
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/draw/cell_array.gds
	mv build/layout/draw/cell_array.gds build/layout/cell_array.gds

layout_png: layout
	$(KLAYOUT_PYTHON) layout/cell_array_png.py build/layout/cell_array.gds doc/cell_array_layout.png

clean:
	rm -rf build

# csdac_logic from RTL to GDS in build/flow, then its timing and routing figures
.PHONY: flow
flow:
	sh flow/run.sh
	$(PYTHON) -m csdac.flow_report build/flow

# outside CI: the model bench at tt on a copy with the planted splitter fault, which the
# sign-off tool cannot judge because it aims at a stretch row
FAULT_COPY := build/fault-model/copy
fault-model: deps build
	rm -rf build/fault-model
	mkdir -p $(FAULT_COPY)/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(FAULT_COPY)
	cp -r build/rtl build/layout $(FAULT_COPY)/build/
	cd $(FAULT_COPY) && patch -p1 < tests/faults/circuit_splitter_unit.patch
	cd $(FAULT_COPY) && $(SIGNOFF) sim signoff/csdac.toml model --corner tt --out build/model-fault
