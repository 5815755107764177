SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG ?= signoff/csdac.toml
BENCH ?= dynamic
CORNER ?= tt

RTL := rtl/refresh_sequencer.sv rtl/thermometer_decoder.sv rtl/csdac_logic.sv

.PHONY: all build rtl deps test sim signoff pending plots boundary stall clean layout layout_png mismatch linearity-check compliance fault-model wrong-models

all: build

build: rtl layout extraction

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

# the last record segment in slots 14 and 15, across the boundaries into 15 and 16, at every corner
boundary: deps build
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) boundary --corner $$corner --out build/boundary-$$corner || exit 1; \
	done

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

# outside CI: one run at ss_cold with nominal devices and each output at 0.25 V at full scale
compliance: deps build
	$(SIGNOFF) sim $(CONFIG) linearity_compliance --corner ss_cold -j 1 --out build/compliance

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

# Magic's netlist of the array, then the reduction of it that the configurations simulate. Magic's
# is written from a copy of the configuration without the extracted key, because with the key signoff
# extract hands back the reduction. It is not part of layout: a fault's build runs make layout on a
# layout that LVS must refuse, and signoff extract refuses it too.
.PHONY: extraction
extraction: layout
	{ echo '# written by make extraction: signoff/cell_array.toml without the extracted key'; \
	  sed '/^extracted = /d' signoff/cell_array.toml; } > build/layout/cell_array_magic.toml
	$(SIGNOFF) extract build/layout/cell_array_magic.toml cell_array --to build/layout/magic
	$(KLAYOUT_PYTHON) layout/reduce_extraction.py build/layout/magic/cell_array.spice \
	  build/layout/cell_array.gds circuits/cell_array.sp build/layout/cell_array.spice

layout_png: layout
	$(KLAYOUT_PYTHON) layout/cell_array_png.py build/layout/cell_array.gds doc/cell_array_layout.png

clean:
	rm -rf build

# csdac_logic from RTL to GDS in build/flow, then its timing and routing figures
.PHONY: flow
flow:
	sh flow/run.sh
	$(PYTHON) -m csdac.flow_report build/flow

# a copy of the project beside the build, with its built logic and layout, for a patched run
define patched_copy
	mkdir -p $(1)/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(1)
	cp -r build/rtl build/layout $(1)/build/
	cd $(1) && patch -p1 < tests/faults/$(2).patch
endef

# outside CI: the model bench at tt on the clean tree and on a copy with the planted circuit
# fault on refresh_loop, which the refresh_stability row catches in CI
FAULT_COPY := build/fault-model/copy
fault-model: deps build
	rm -rf build/fault-model
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/fault-model/clean
	$(call patched_copy,$(FAULT_COPY),circuit_calb_cap)
	cd $(FAULT_COPY) && $(SIGNOFF) sim signoff/csdac.toml model --corner tt --out build/model-fault
	PYTHONPATH=. $(PYTHON) benches/model.py --fault build/fault-model/clean/spec/model/tt \
	  $(FAULT_COPY)/build/model-fault/spec/model/tt

# outside CI: the model with every parameter ideal and with its toggle charges sign-flipped,
# each judged by the model's goals against the transistor record of the last sign-off run
# (RECORD may also name a dynamic run's folder at tt, whose segments are read again)
RECORD ?= build/signoff/csdac/report.json
WRONG_MODELS := model_ideal model_toggle_sign
wrong-models: deps build
	test -e $(RECORD)
	rm -rf build/wrong-models
	$(call patched_copy,build/wrong-models/model_ideal,model_ideal)
	cd build/wrong-models/model_ideal && $(SIGNOFF) sim signoff/csdac.toml model --corner tt --out build/run
	$(call patched_copy,build/wrong-models/model_toggle_sign,model_toggle_sign)
	cd build/wrong-models/model_toggle_sign && $(SIGNOFF) sim signoff/csdac.toml model --corner tt --out build/run
	PYTHONPATH=. $(PYTHON) benches/model.py --agreement $(RECORD) \
	  $(foreach name,$(WRONG_MODELS),$(name)=build/wrong-models/$(name)/build/run/spec/model/tt/command.log)
