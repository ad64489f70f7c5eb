# kavos build and checks

PYTHON ?= python3
CONFIG := signoff/kavos.toml
SIM := signoff sim $(CONFIG)

.PHONY: all deps function test signoff blocks crossings cpu clean

all: build/sequencer.spice

# synthesized sequencer as standard-cell SPICE
build/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/netlist_spice.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth_sequencer.log -c scripts/synth_sequencer.tcl
	$(PYTHON) scripts/netlist_spice.py build/sequencer.json $@

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# main job: the function bench at the typical corner, then its table of conversions
function: all
	$(SIM) function --corner tt
	@cat build/signoff/kavos.sim.function/spec/function/tt/post.log

# unit tests, then the whole sign-off
test: deps all
	$(PYTHON) -m pytest -v tests
	$(MAKE) signoff

signoff: all
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

# block benches at their corners, results under build/blocks
blocks: all
	mkdir -p build/blocks
	for corner in tt ss_cold ff_hot; do \
	  for bench in vcm_ron bootstrap gaps race; do \
	    $(SIM) $$bench --corner $$corner | tee build/blocks/$$bench.$$corner.txt || exit 1; \
	  done; \
	done

# shortest bench of each block at the crossings of the ranges, outside CI
crossings: all
	mkdir -p build
	signoff run crossings/kavos.toml | tee build/crossings.txt

# run time of each stage bench at the slow corner, read from the last whole sign-off run
cpu:
	$(PYTHON) scripts/cpu_table.py > build/cpu.md

clean:
	rm -rf build
