PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all deps osc gds test pytest signoff blocks $(addprefix block-,$(BLOCKS)) clean

all: osc

# python packages that the extractors, plots and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

# main job: whole oscillator at the typical corner from a supply ramp
osc: deps build/osc/osc.txt
	$(PYTHON) -m sine.measure osc build/osc/osc.txt
	grep '^idd_ua = ' build/osc/osc.log
	$(PYTHON) -m sine.plot build/osc/osc.txt build/osc/osc.png
	@echo "plot: build/osc/osc.png"

build/osc/osc.txt: benches/osc.sp cells/*.spice
	mkdir -p build/osc
	cd build/osc && ngspice -b ../../benches/osc.sp > osc.log 2>&1 || { tail -20 osc.log; exit 1; }
	@if grep -Eiq '^(error|fatal)|timestep too small|no such vector' build/osc/osc.log; then grep -Ei '^(error|fatal)|timestep too small|no such vector' build/osc/osc.log; exit 1; fi

# drawn cells: the core and the capacitor bank
PYTHON_EXE ?= $(PYTHON)

gds:
	$(PYTHON_EXE) layout/core.py

# tests: extractor unit tests, then sign-off of every configuration
test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# block benches of the review findings, typical corner
blocks: $(addprefix block-,$(BLOCKS))

$(addprefix block-,$(BLOCKS)): block-%:
	mkdir -p build/blocks/$*
	cd build/blocks/$* && ngspice -b ../../../benches/blocks/$*.sp > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@if grep -Eiq '^(error|fatal)|timestep too small|no such vector' build/blocks/$*/$*.log; then exit 1; fi
	grep -E '^[a-z0-9_]+ += ' build/blocks/$*/$*.log

clean:
	rm -rf build
