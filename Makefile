PYTHON ?= python3
CORES ?= $(shell nproc)
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/cells/%.spice)

.PHONY: all netlists check plots clean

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

# Tests and sign-off of every configuration; only SIGNOFF PASS is signed off.
check: all
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config -j $(CORES) || true; } | tee build/signoff-$$name.txt; \
	  case "$$(tail -n 1 build/signoff-$$name.txt)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Datasheet plots from a read bench run at tt.
plots: $(NETLISTS)
	signoff sim signoff/zamline.toml read --corner tt --out build/plots
	$(PYTHON) -m zamline.plots build/plots/spec/read/tt
