# twill-ladder build: leaf schematics and their netlists

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlists layout picture stimulus test check signoff clean sfdr-sweep noise logic flow plots tap-off
all: netlists layout

netlists: $(CELLS:%=build/%.spice)

# xschem needs a ~/.xschem folder and an undo store in memory to run many at once
build/%.spice: cells/%.sch
	@mkdir -p build $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (build/$*.xschem.log)"; rm -f $@; exit 1; }

# drawn core: kit PCells from KLayout, placed and wired by Magic
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/core.gds build/core.spice build/retime_slice.gds build/retime_slice.spice

build/%_devices.gds: layout/devices.py
	@mkdir -p build
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r $< -rd block=$* -rd output=$@ >build/$*_devices.log 2>&1
	@test -s $@ || { echo "klayout wrote no $@ (build/$*_devices.log)"; exit 1; }

build/core.gds: layout/core.tcl layout/common.tcl build/core_devices.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/core.magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (build/core.magic.log)"; exit 1; }

build/core.spice: build/switch_quad.spice build/tap_quad.spice build/ladder.spice spice/core.sp
	cat $^ >$@

# retiming slice, drawn the same way
build/retime_slice.gds: layout/slice.tcl layout/common.tcl build/slice_devices.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/retime_slice.magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (build/retime_slice.magic.log)"; exit 1; }

build/retime_slice.spice: build/cml_latch_light.spice build/cml_latch.spice build/ef_pair.spice build/predriver.spice \
    spice/retime_slice.sp
	cat $^ >$@

picture: doc/core_layout.png

doc/core_layout.png: layout/picture.py build/core.gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r $< -rd input=build/core.gds -rd output=$@

stimulus: benches/transfer_stimulus.inc benches/spectrum_stimulus.inc benches/burst_stimulus.inc benches/tap_stimulus.inc \
    benches/slice_stimulus.inc

benches/transfer_stimulus.inc: benches/transfer.codes scripts/stimulus.py
	python3 scripts/stimulus.py $< $@ --launch 1e-9 --period 100e-12 --valid-from 0 --valid-to 60e-12

benches/burst_stimulus.inc: benches/burst.codes scripts/stimulus.py
	python3 scripts/stimulus.py $< $@ --launch 1e-9 --period 100e-12 --valid-from 0 --valid-to 60e-12

benches/tap_stimulus.inc: benches/tap.codes scripts/stimulus.py
	python3 scripts/stimulus.py $< $@ --launch 1e-9 --period 100e-12 --valid-from 0 --valid-to 60e-12

benches/spectrum_stimulus.inc: benches/spectrum.codes scripts/stimulus.py
	python3 scripts/stimulus.py $< $@ --launch 1e-9 --period 100e-12 --samples 150

benches/slice_stimulus.inc: scripts/slice_pattern.py scripts/stimulus.py
	python3 scripts/slice_pattern.py benches/slice_retime.bits $@ --launch 1e-9 --period 100e-12 --valid-to 60e-12

# the register bench and reset test in Icarus, and twill_cfg through the stock OpenROAD flow
logic:
	python3 scripts/logic_bench.py --work build/logic

flow:
	flow/run.sh

test:
	python3 -m pytest -q tests

# every configuration, whole; any SIGNOFF FAIL or ERROR fails the target once all have run
# The drawn blocks' configurations run beside the macro's, which takes longest, and their output
# follows the macro's.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BESIDE := $(filter-out signoff/twill_ladder.toml,$(CONFIGS))
signoff: netlists layout
	@mkdir -p build
	@status=0; pids=""; for config in $(BESIDE); do \
	    signoff run $$config >build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; done; \
	echo "== signoff run signoff/twill_ladder.toml"; signoff run signoff/twill_ladder.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BESIDE); do echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

check: netlists layout test signoff

clean:
	rm -rf build

# recorded runs outside CI: SFDR against output frequency (at tt, or at SWEEP_CORNER), and output noise
SWEEP_BINS := 5 13 21 29 37 45 53 61
SWEEP := build/sfdr_sweep
SWEEP_CORNER ?= tt
SWEEP_LOG := $(if $(filter tt,$(SWEEP_CORNER)),sfdr.log,sfdr_$(SWEEP_CORNER).log)
sfdr-sweep: $(SWEEP_BINS:%=$(SWEEP)/bin%/$(SWEEP_LOG))

$(SWEEP)/bin%/spectrum.codes: scripts/patterns.py
	@mkdir -p $(@D)
	python3 scripts/patterns.py --out $(@D) --bin $* >/dev/null
	rm $(@D)/transfer.codes $(@D)/tap.codes

$(SWEEP)/bin%/spectrum_stimulus.inc: $(SWEEP)/bin%/spectrum.codes scripts/stimulus.py
	python3 scripts/stimulus.py $< $@ --launch 1e-9 --period 100e-12 --samples 150

$(SWEEP)/bin%/spectrum.sp: benches/spectrum.sp
	@mkdir -p $(@D)
	sed 's|^\.include fixture\.inc|.include $(CURDIR)/benches/fixture.inc|' $< >$@

# each run has its own output folder, so the bins can run side by side (make -j)
$(SWEEP)/bin%/$(SWEEP_LOG): $(SWEEP)/bin%/spectrum.sp $(SWEEP)/bin%/spectrum_stimulus.inc
	signoff sim benches/records.toml spectrum_bin$* --corner $(SWEEP_CORNER) --samples 0 \
	    --out $(SWEEP)/bin$*/run_$(SWEEP_CORNER) >$@.part
	mv $@.part $@

# the tap bench at TAP = 0, for the datasheet's plot beside CI's run at TAP = 7
tap-off: build/tap_off/tap.log

build/tap_off/tap.sp: benches/tap.sp
	@mkdir -p $(@D)
	sed -e 's|^\.include \(.*\)|.include $(CURDIR)/benches/\1|' -e 's|tap_code=7|tap_code=0|' $< >$@

build/tap_off/tap.log: build/tap_off/tap.sp benches/tap_stimulus.inc
	signoff sim benches/records.toml tap_off --corner tt --out build/tap_off/run >$@.part
	mv $@.part $@

noise: build/noise.log

# the resistor check shows that the poly resistors make thermal noise in .noise
build/noise.log: benches/noise.sp benches/static_drive.inc benches/resistor_noise.sp
	@mkdir -p build
	for corner in tt slow_cold slow_hot fast_cold; do \
	    signoff sim benches/records.toml resistor_noise --corner $$corner --samples 0 || exit 1; \
	    signoff sim benches/records.toml noise --corner $$corner --samples 0 || exit 1; done >$@.part
	mv $@.part $@

# datasheet plots, from the run folders of make signoff, make sfdr-sweep and the layout
RUNS := build/signoff/twill_ladder/spec
plots: picture
	python3 scripts/datasheet_plots.py transfer doc/datasheet_transfer.png \
	    --transistors $(RUNS)/model/tt/model_transfer.txt --model $(RUNS)/model/tt/model_levels.txt
	python3 scripts/datasheet_plots.py linearity doc/datasheet_linearity.png $(RUNS)/linearity/tt_sample_*/linearity.txt
	python3 scripts/datasheet_plots.py spectrum doc/datasheet_spectrum.png --wave $(RUNS)/spectrum/tt/spectrum.txt \
	    --codes benches/spectrum.codes --start 2.8e-9 --period 100e-12
	python3 scripts/datasheet_plots.py sweep doc/datasheet_sfdr_sweep.png $(SWEEP_BINS:%=$(SWEEP)/bin%/sfdr.log)
	python3 scripts/datasheet_plots.py tap doc/datasheet_tap.png --start 1e-9 0=build/tap_off/run/spec/tap_off/tt/tap.txt \
	    7=$(RUNS)/tap/tt/tap.txt
