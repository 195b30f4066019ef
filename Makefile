PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/nampulse.toml
CORNER ?= tt
SEQUENCER := build/sequencer/nampulse_sequencer.vvp
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RUN = build/signoff/nampulse.sim.$(1)/spec/$(1)/$(CORNER)

.PHONY: deps stimulus burst test unit signoff block blockbench layout layout-plot crossings model logic flow encoder-sweep sequencer clean

deps:
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

stimulus:
	$(PYTHON) -m nampulse.stimulus --out build/stimulus --case tests/cases/burst.toml
	$(PYTHON) -m nampulse.levels --write build/stimulus

# typical burst with the drawn blocks extracted, its figures and a PNG of gate against reconstruction
burst: deps stimulus layout
	signoff sim $(CONFIG) burst --corner $(CORNER)
	$(PYTHON) -m nampulse.plot $(call RUN,burst) --out build/burst_$(CORNER).png --label "drawn blocks extracted, $(CORNER)"

# product tests, then the whole sign-off
test: deps unit stimulus signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# The whole IP first, then each drawn block alone. The IP's planted faults run after its rows, and
# one of them (the model bench at ss) leaves the other cores idle for minutes, so the drawn blocks
# start once that phase has begun, or once the IP has finished. Each log is printed when all have
# finished, and any one failing fails the target.
DRAWN := pump_core mean_loop bias_mirror
BLOCK_CONFIGS := $(DRAWN:%=signoff/%.toml)
IP := $(basename $(notdir $(CONFIG)))

signoff: layout sequencer
	mkdir -p build/signoff && rm -rf build/signoff/*.status build/signoff/$(IP)
	(signoff run $(CONFIG) > build/signoff/$(IP).log 2>&1; echo $$? > build/signoff/$(IP).status) & \
	while [ ! -d build/signoff/$(IP)/faults ] && [ ! -f build/signoff/$(IP).status ]; do sleep 5; done; \
	for config in $(BLOCK_CONFIGS); do name=$$(basename $$config .toml); \
		(signoff run $$config > build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.status) & \
	done; wait
	status=0; for config in $(BLOCK_CONFIGS) $(CONFIG); do name=$$(basename $$config .toml); cat build/signoff/$$name.log; \
		test "$$(cat build/signoff/$$name.status)" = 0 || status=1; done; exit $$status

# one bench at one corner while designing, for example make block BENCH=slopes CORNER=ss
block: stimulus layout sequencer
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one block bench at one corner, for example make blockbench BENCH=timing_block CORNER=ss
blockbench: stimulus layout
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

# the model bench at one corner: characterisation, transistor burst, model and its spectrum
model: stimulus layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# the sequencer's self-checking bench against the model, and its reset test, in Icarus
logic:
	bash benches/logic/run.sh logic build/logic
	bash benches/logic/run.sh reset build/logic

# the sequencer through the stock ORFS flow for sky130hd, then its worst slack and violation count
flow:
	bash flow/run.sh
	$(PYTHON) flow/report.py build/flow

# the ideal encoder's floor over seeded three-tone sets for each dither setting, outside CI
encoder-sweep:
	$(PYTHON) -m nampulse.sweep | tee build/encoder_sweep.txt

# the sequencer's mapped cells for d_cosim in the start-up bench, on the kit's functional cell models
sequencer: $(SEQUENCER)

$(SEQUENCER): rtl/nampulse_sequencer.sv rtl/synth_cells.tcl benches/sequencer_cosim.v
	mkdir -p build/sequencer
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/sequencer/yosys.log -c rtl/synth_cells.tcl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sequencer_cosim -o $@ $(CELL_MODELS)/primitives.v \
		$(CELL_MODELS)/sky130_fd_sc_hd.v build/sequencer/nampulse_sequencer_cells.v benches/sequencer_cosim.v

# the drawn blocks in Magic from the kit's generators, and their pictures for the docs
# A script that stops part way leaves no GDS, so an older one is never signed off in its place.
layout:
	for block in $(DRAWN); do rm -f build/layout/$$block.gds; \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$block.tcl || exit 1; \
		test -f build/layout/$$block.gds || { echo "layout: no GDS for $$block" >&2; exit 1; }; done

layout-plot:
	for block in $(DRAWN); do $(PYTHON_EXE) layout/plot_layout.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; done

# each block's shortest bench at the crossings of the specification's ranges, outside CI, and the
# loop bench once more on the schematics; every log is kept in build/crossings/ and a failed run
# fails the target after the others ran
CROSSINGS := slow_cold fast_hot_low slow_rc_low fast_rc_high fast_cold
CROSSING_BENCHES := trim loop reset_loop vswh_loop slopes edges startup timing_block tx_block
JOBS ?= 4

crossings: stimulus layout sequencer
	mkdir -p build/crossings
	(for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner drawn; done; \
		echo loop $$corner schematic; done) | \
	xargs -P $(JOBS) -n 3 sh -c 'flag=; [ $$2 = schematic ] && flag=--schematic; \
		signoff sim crossings/crossings.toml $$0 --corner $$1 $$flag --out build/crossings/$$0.$$1.$$2 \
		> build/crossings/$$0.$$1.$$2.log 2>&1 || echo "$$0 at $$1 ($$2) failed"' | tee build/crossings/failed.txt
	grep -h -v '^Not a sign-off' build/crossings/*.log
	test ! -s build/crossings/failed.txt

clean:
	rm -rf build
