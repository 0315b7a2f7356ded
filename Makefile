# NookClock build
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= .venv/bin/python
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
KIT_CELLS := DFFHQNx1_ASAP7_75t_L
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all netlists venv test loop tune crossings signoff clean

all: netlists

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/python -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

test: venv netlists
	$(PYTHON) -m pytest -q tests

# main job: the loop bench at tt, by hand
loop: venv netlists
	@mkdir -p build/loop/tt
	$(PYTHON) -m nookclock.loopbench --corner tt --out build/loop/tt | tee build/loop/tt/bench.log
	@echo; echo "Loop bench at tt (schematic netlists; settling run behavioural DCO and MMD, transistor run all blocks)"
	@awk -F' = ' '/^[a-z_]+ = /{printf "  %-26s %s\n", $$1, $$2}' build/loop/tt/bench.log

# lock detector thresholds from long noisy tracking runs of the model at tt, ss and ff, about 20 CPU
# minutes; TUNE_ARGS can give saved model parameters (--params tt=FILE ...) instead of fitting them here
tune: venv netlists
	$(PYTHON) -m nookclock.tune --out build/tune $(TUNE_ARGS)

# the block benches at both crossings of the specification's ranges, two at a time, into doc/crossings.md;
# a bench whose code, decks, limits and netlists did not change keeps its last run in build/crossings
crossings: venv netlists
	$(PYTHON) tools/crossings.py --out build/crossings --doc doc/crossings.md

signoff: venv netlists
	signoff run signoff/nookclock.toml

netlists: $(NETLISTS) $(KIT_CELLS:%=build/netlist/%.spice)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist $< >/dev/null
	@grep -q '^\.subckt $*' $@

build/netlist/%_ASAP7_75t_L.spice: tools/kitcell.py
	@mkdir -p build/netlist
	python3 tools/kitcell.py $*_ASAP7_75t_L > $@

clean:
	rm -rf build
