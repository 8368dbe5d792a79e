PYTHON ?= python3
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/cells/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym zamline/netlist.py
	$(PYTHON) -m zamline.netlist $< $@

clean:
	rm -rf build

STIMULI := $(foreach name,macro read power hold,build/benches/$(name)_stimulus.spice)

all: $(STIMULI)

build/benches/%_stimulus.spice: zamline/sequence.py
	$(PYTHON) -m zamline.sequence $* $@

.PHONY: window

# Sizing search of the bitcell, outside CI (about 30 core-minutes).
window: $(NETLISTS)
	$(PYTHON) -m zamline.window --samples 40 --jobs 6 > doc/window.md
