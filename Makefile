PYTHON ?= python3
CONFIG := signoff/nampulse.toml
CORNER ?= tt
RUN = build/signoff/nampulse.sim.$(1)/spec/$(1)/$(CORNER)

.PHONY: deps stimulus burst test unit signoff block blockbench clean

deps:
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

stimulus:
	$(PYTHON) -m nampulse.stimulus --out build/stimulus --case tests/cases/burst.toml

# typical burst on the schematic, its figures and a PNG of gate against reconstruction
burst: deps stimulus
	signoff sim $(CONFIG) burst --corner $(CORNER)
	$(PYTHON) -m nampulse.plot $(call RUN,burst) --out build/burst_$(CORNER).png --label "schematic, $(CORNER)"

# product tests, then the whole sign-off
test: deps unit stimulus signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner while designing, for example make block BENCH=slopes CORNER=ss
block: stimulus
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one block bench at one corner, for example make blockbench BENCH=timing_block CORNER=ss
blockbench:
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
