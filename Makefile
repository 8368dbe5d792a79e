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
