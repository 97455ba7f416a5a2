PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all deps osc gds test pytest signoff blocks crossings sweep datasheet clean

all: osc

# python packages that the extractors, plots and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

# main job: whole oscillator at the typical corner from a supply ramp
OSC_RUN := build/signoff/osc/spec/osc/tt_itune_8e-06_range_h_1.0

# signoff sim exits non-zero when a row misses, which the pending list already shows, so the
# record is judged by the extractor instead, which fails on a missing or broken record
osc: deps gds
	-signoff sim signoff/piazza_sine.toml osc --corner tt --samples 0 --at itune=8e-6 --at range_h=1 -j 1 --out build/signoff/osc
	$(PYTHON) -m sine.measure osc $(OSC_RUN)/osc.txt
	$(PYTHON) -m sine.plot $(OSC_RUN)/osc.txt build/osc.png
	@echo "plot: build/osc.png"

# drawn cells: the core and the capacitor bank
PYTHON_EXE ?= $(PYTHON)

gds:
	$(PYTHON_EXE) layout/core.py

# tests: extractor unit tests, then sign-off of every configuration
test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps gds
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# block benches of the review findings, at the typical corner and the slowest one
BLOCK_CORNERS := tt,ss_cold

blocks: deps benches/blocks/headroom.sp
	signoff sim signoff/piazza_sine.toml $(BLOCKS) --corner $(BLOCK_CORNERS) --samples 0 --schematic -j 2 --out build/signoff/blocks

benches/blocks/headroom.sp: benches/blocks/headroom.py cells/cccta.spice
	$(PYTHON) benches/blocks/headroom.py

# block benches once at the crossings of the specification's ranges, outside CI
CROSSINGS := x_ss_cold,x_ff_hot_low,x_ss_passives_low,x_ff_passives_high

crossings: deps gds benches/blocks/headroom.sp
	signoff sim signoff/crossings/crossings.toml $(BLOCKS) vcm --corner $(CROSSINGS) --samples 0 --schematic -j 2 --out build/signoff/crossings-blocks
	signoff sim signoff/crossings/crossings.toml osc agc --corner $(CROSSINGS) --samples 0 --at itune=8e-6 --at range_h=1 -j 2 --out build/signoff/crossings-loop

clean:
	rm -rf build

# model over the whole ITUNE range of both bands at the five corners, from its block benches
SWEEP_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

sweep: deps gds
	signoff sim signoff/piazza_sine.toml model_blocks --corner $(SWEEP_CORNERS) --samples 0 -j 2 --out build/signoff/sweep
	$(PYTHON) -m model.sweep build/signoff/sweep/spec/model_blocks/*/parameters.json --out build/sweep

# datasheet plots: an osc grid at three corners on the extracted core, and the model's sweep
DATASHEET_CORNERS := tt,ss_cold,ff_hot
DATASHEET_ITUNE := 0.5e-6,2e-6,8e-6,32e-6

datasheet: sweep
	signoff sim signoff/piazza_sine.toml osc --corner $(DATASHEET_CORNERS) --samples 0 --at itune=$(DATASHEET_ITUNE) --at range_h=0,1 --at cycles=400 --at points=64 -j 4 --out build/signoff/datasheet
	$(PYTHON) -m sine.datasheet plots --grid build/signoff/datasheet --sweep build/sweep/sweep.csv --parameters build/signoff/sweep/spec/model_blocks/tt/parameters.json --out doc
	$(PYTHON_EXE) layout/area.py
