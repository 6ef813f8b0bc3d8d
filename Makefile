# twill-ladder build: leaf schematics and their netlists

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.net)))
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all schematics netlists stimulus test check signoff clean
all: netlists

schematics: $(CELLS:%=cells/%.sch)
netlists: $(CELLS:%=build/%.spice)

cells/%.sch: cells/%.net scripts/draw_schematic.py
	python3 scripts/draw_schematic.py $< $@

# xschem needs a ~/.xschem folder and an undo store in memory to run many at once
build/%.spice: cells/%.sch
	@mkdir -p build $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (build/$*.xschem.log)"; rm -f $@; exit 1; }

stimulus: benches/transfer_stimulus.inc benches/spectrum_stimulus.inc

benches/transfer_stimulus.inc: benches/transfer.codes scripts/stimulus.py
	python3 scripts/stimulus.py $< $@ --launch 1e-9 --period 100e-12 --valid-from 0 --valid-to 60e-12

benches/spectrum_stimulus.inc: benches/spectrum.codes scripts/stimulus.py
	python3 scripts/stimulus.py $< $@ --launch 1e-9 --period 100e-12 --samples 150

test:
	python3 -m pytest -q tests

# every configuration, whole; SIGNOFF FAIL or ERROR stops here
signoff: netlists
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: netlists test signoff

clean:
	rm -rf build
