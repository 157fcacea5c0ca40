# Wigdec: 250 Mb/s optical receiver front end on SKY130.
#   make          netlists of the leaf cells and the logic
#   make sim      the whole receiver at typical, with its result
#   make test     the Tcl measurement tests, then signoff run on each configuration in signoff/
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := tia postamp1 postamp2 decision_ff trim_dac test_leg bias
SCH := $(addprefix xschem/,$(addsuffix .sch,$(CELLS)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
JOBS ?= $(shell nproc)

.PHONY: all netlists sch clean
all: netlists

sch: $(SCH)
netlists: $(NETLISTS) build/netlist/tia_brk.spice

# The .sch files are generated from the hand-written device lists, then netlisted by xschem.
xschem/%.sch: xschem/src/%.cir tools/cir2sch.tcl
	tclsh tools/cir2sch.tcl $< $@

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# The TIA with its feedback node brought out, for the loop-gain bench (generated from the cell).
build/netlist/tia_brk.spice: build/netlist/tia.spice tools/break_loop.tcl
	tclsh tools/break_loop.tcl $< $@

clean:
	rm -rf build
