# kavos build and checks

PYTHON ?= python3
# the Python that has the klayout module
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/kavos.toml
SIM := signoff sim $(CONFIG)

.PHONY: all deps function logic flow test signoff blocks crossings cpu datasheet model-fault clean layout layout-png

all: build/sequencer.spice build/kavos_core.gds

# synthesized sequencer as standard-cell SPICE
build/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/netlist_spice.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth_sequencer.log -c scripts/synth_sequencer.tcl
	$(PYTHON) scripts/netlist_spice.py build/sequencer.json $@

# drawn core, and its picture in doc/ (committed)
layout: build/kavos_core.gds

build/kavos_core.gds: layout/kavos_core.py
	mkdir -p build
	$(LAYOUT_PYTHON) layout/kavos_core.py $@

layout-png: doc/kavos_core.png

doc/kavos_core.png: build/kavos_core.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# main job: the function bench at the typical corner, then its table of conversions
function: all
	$(SIM) function --corner tt
	@cat build/signoff/kavos.sim.function/spec/function/tt/post.log

# sequencer bench and reset test in Icarus, logs under build/signoff/kavos.sim.logic
logic:
	$(SIM) logic

# sequencer through OpenROAD-flow-scripts, timed at the slow and fast corners
flow:
	$(SIM) flow

# unit tests, then the whole sign-off
test: deps all
	$(PYTHON) -m pytest -v tests
	$(MAKE) signoff

signoff: all
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

# block benches at their corners, results under build/blocks. The first four run on the core's schematic,
# whose inner nodes they probe, with the standard cells extracted as in the stage benches. The overstress
# bench runs on the schematic at ff_hot and ss_cold only, and its table of devices goes to overstress.CORNER.log.
# The power split is judged on the extracted core, so it runs without --schematic, at tt alone.
BLOCK_CONFIG := build/blocks/kavos_blocks.toml

blocks: all
	mkdir -p build/blocks
	$(PYTHON) scripts/block_config.py $(BLOCK_CONFIG)
	$(PYTHON) python/overstress_nodes.py
	for corner in tt ss_cold ff_hot; do \
	  for bench in vcm_ron bootstrap gaps race; do \
	    signoff sim $(BLOCK_CONFIG) $$bench --corner $$corner > build/blocks/$$bench.$$corner.txt; status=$$?; \
	    cat build/blocks/$$bench.$$corner.txt; test $$status -eq 0 || exit 1; \
	  done; \
	done
	for corner in ff_hot ss_cold; do \
	  $(SIM) overstress --corner $$corner --schematic > build/blocks/overstress.$$corner.txt; status=$$?; \
	  cat build/blocks/overstress.$$corner.txt; test $$status -eq 0 || exit 1; \
	  cp build/signoff/kavos.sim.overstress/spec/overstress/$$corner/post.log build/blocks/overstress.$$corner.log || exit 1; \
	done
	$(SIM) power --corner tt --samples 0 > build/blocks/power.tt.txt; status=$$?; \
	  cat build/blocks/power.tt.txt; exit $$status

# shortest bench of each block at the crossings of the ranges, outside CI
crossings: all
	mkdir -p build
	signoff run crossings/crossings.toml | tee build/crossings.txt

# run time of each stage bench at the slow corner, read from the last whole sign-off run
cpu:
	$(PYTHON) scripts/cpu_table.py > build/cpu.md

# tables and plots of doc/datasheet.md and the README from the last whole sign-off run, named by RUN
datasheet:
	@test -n "$(RUN)" || { echo 'make datasheet needs the name of the run, e.g. RUN="CI run of 2026-12-23"'; exit 2; }
	$(PYTHON) scripts/datasheet.py --run "$(RUN)"

# model figures at tt without and with the planted model fault, outside CI
# The copy holds the tracked files as they stand in this tree. signoff sim exits with 1 because the
# characterisation prints no sfdr_error_db, so its status is ignored and model_figures.py checks the figures.
MODEL_FAULT := tests/faults/comparator_pair_load.patch

model-fault: all
	rm -rf build/model_fault
	mkdir -p build/model_fault/patched/build
	git ls-files -z | xargs -0 cp --parents -t build/model_fault/patched
	cp build/sequencer.spice build/kavos_core.gds build/model_fault/patched/build/
	patch -p1 -d build/model_fault/patched < $(MODEL_FAULT)
	-KAVOS_MODEL_PART=characterise $(SIM) model --corner tt --out build/model_fault/clean
	-cd build/model_fault/patched && KAVOS_MODEL_PART=characterise signoff sim $(CONFIG) model --corner tt --out build/sim
	$(PYTHON) scripts/model_figures.py clean=build/model_fault/clean/spec/model/tt \
	  patched=build/model_fault/patched/build/sim/spec/model/tt > build/model_fault/figures.md
	cat build/model_fault/figures.md

clean:
	rm -rf build
