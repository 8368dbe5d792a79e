PYTHON ?= python3
VENV := build/venv
CORES ?= $(shell nproc)

# A whole-macro ngspice run holds about 2.5 GB, so the sign-off runs no more at once than memory
# allows, and never more than six on a 24 GB machine.
RUN_MB := 2500
HEADROOM_MB := 6000
MAX_RUNS := 6
MEMORY_MB := $(shell awk '/MemAvailable/ {print int($$2 / 1024)}' /proc/meminfo)
MEMORY_JOBS := $(shell echo $$(( ($(MEMORY_MB) - $(HEADROOM_MB)) / $(RUN_MB) )))
JOBS ?= $(shell j=$(MEMORY_JOBS); [ $$j -gt $(CORES) ] && j=$(CORES); [ $$j -gt $(MAX_RUNS) ] && j=$(MAX_RUNS); [ $$j -lt 1 ] && j=1; echo $$j)
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/cells/%.spice)

.PHONY: all netlists check plots pictures clean

all: netlists

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym zamline/netlist.py
	$(PYTHON) -m zamline.netlist $< $@

clean:
	rm -rf build

STIMULI := $(foreach name,macro read power hold timing,build/benches/$(name)_stimulus.spice)

all: spice/zamline.spice spice/decoder.spice

spice/zamline.spice: spice/zamline.py
	$(PYTHON) spice/zamline.py $@

spice/decoder.spice: spice/decoder.py
	$(PYTHON) spice/decoder.py $@

all: $(STIMULI)

build/benches/%_stimulus.spice: zamline/sequence.py
	$(PYTHON) -m zamline.sequence $* $@

# LAYOUT
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: layouts

all: layouts

layouts: $(LAYOUTS)

# The column reads its leaves from build/layout.
build/layout/column.gds: $(foreach leaf,bitcell precharge write_driver sense_amp out_latch,build/layout/$(leaf).gds)

# Magic exits with status 0 when its script fails, so the rule also checks that the GDS was written.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/$*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@

.PHONY: window

# Sizing search of the bitcell, outside CI (about 70 core-minutes).
# The note is written aside and moved, so a failed search leaves the old one in place.
window: export PATH := $(abspath $(VENV))/bin:$(PATH)
window: $(VENV)/bin/python $(NETLISTS)
	python3 -m zamline.window --samples 40 --jobs 6 > build/window.md
	mv build/window.md doc/window.md

$(VENV)/bin/python: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# Tests and sign-off of every configuration; only SIGNOFF PASS is signed off.
check: export PATH := $(abspath $(VENV))/bin:$(PATH)
check: $(VENV)/bin/python all
	python3 -m pytest -q tests
	@echo "== $(CORES) cores, $(MEMORY_MB) MB available, $(JOBS) runs at once"
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  started=$$(date +%s); \
	  { signoff run $$config -j $(JOBS) || true; } | tee build/signoff-$$name.txt; \
	  echo "== signoff run $$config: $$(( $$(date +%s) - started )) s; simulations of a minute or more:"; \
	  python3 -m zamline.runtimes build/signoff/$$name --over 60; \
	  case "$$(tail -n 1 build/signoff-$$name.txt)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "== ngspice time over every configuration, from each run's own log:"; \
	python3 -m zamline.runtimes build/signoff --over 100000; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Datasheet plots from the snm bench at its worst corner, the read bench at tt and the mismatch rows' runs.
plots: export PATH := $(abspath $(VENV))/bin:$(PATH)
plots: $(VENV)/bin/python all
	signoff sim signoff/zamline.toml snm --corner sf --at vdd=1.62 --at temp=105 --samples 0 --out build/plots/snm
	signoff sim signoff/zamline.toml read --corner tt --samples 0 --out build/plots/read
	signoff sim signoff/zamline.toml snm write sense -j $(JOBS) --out build/plots/mc
	python3 -m zamline.plots build/plots/snm/spec/snm/sf_temp_105.0_vdd_1.62 build/plots/read/spec/read/tt build/plots/mc/spec

# Layout pictures for the notes, with the column cut into four pieces side by side.
pictures: doc/bitcell.png doc/column.png

doc/bitcell.png: build/layout/bitcell.gds zamline/layout_plot.py
	$(PYTHON) -m zamline.layout_plot $< bitcell $@

doc/column.png: build/layout/column.gds zamline/layout_plot.py
	$(PYTHON) -m zamline.layout_plot $< column $@ --slices 4 --scale 25

.PHONY: shmoo

# Read-access model at every process, supply and temperature beside the crossings' runs, outside CI.
shmoo: export PATH := $(abspath $(VENV))/bin:$(PATH)
shmoo: $(VENV)/bin/python all
	python3 -m zamline.shmoo --jobs $(JOBS) $(KEEP)

.PHONY: crossings

# Read bench over every process, supply and temperature, timing bench at its worst points, outside CI.
# --keep takes runs already recorded in build/crossings, so a stopped table can be finished.
crossings: export PATH := $(abspath $(VENV))/bin:$(PATH)
crossings: $(VENV)/bin/python all
	python3 -m zamline.crossings --jobs $(JOBS) $(KEEP) > build/crossings.md
	mv build/crossings.md doc/crossings.md

.PHONY: convergence

# Step control of every transient bench at ss, fs and its rows' own points under tighter settings,
# outside CI.
# The table is kept even when a run fails, and the target then fails.
convergence: export PATH := $(abspath $(VENV))/bin:$(PATH)
convergence: $(VENV)/bin/python all
	python3 -m zamline.convergence --jobs $(JOBS) $(KEEP) > build/convergence.md; \
	status=$$?; mv build/convergence.md doc/convergence.md; exit $$status
