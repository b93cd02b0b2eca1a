# Pinwake build, simulation and tests

export PDK ?= ihp-sg13g2
SHELL := /bin/bash

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
SYMBOLS := $(addprefix cells/,$(addsuffix .sym,$(CELLS)))
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists symbols

all: netlists

symbols: $(SYMBOLS)

cells/%.sym: cells/%.sch tools/mksym.py
	python3 tools/mksym.py $<

netlists: $(NETLISTS)

# Run one xschem at a time, with a .xschem folder in HOME, to avoid its empty netlists.
build/xschem/%.spice: cells/%.sch $(SYMBOLS)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o $(CURDIR)/build/xschem $(CURDIR)/$< >/dev/null
	@grep -q '^\*\*\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
