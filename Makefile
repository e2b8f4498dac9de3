CELLS := stoic_tcoil stoic_esd stoic_term stoic_comp stoic_cml
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := stoic_esd stoic_term stoic_cml stoic_comp
GDS := $(LAYOUTS:%=build/layout/%.gds)
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))
HOME ?= /tmp

.PHONY: all netlists layouts model test receiver blocks clean
all: netlists layouts model cosim build/prbs7_6g.inc build/prbs7_8g.inc build/prbs7_step.inc

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, which CI starts without. The
# symbol sets the order of the .subckt line, so it is a prerequisite too.
build/%.spice: xschem/%.sch xschem/%.sym $(XSCHEMRC)
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

layouts: $(GDS)

model: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# Magic writes the GDS into its working folder and exits 0 even after a Tcl error
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1
	@test -s $@ || { echo "no $@; see build/layout/$*.log"; exit 1; }

# layout pictures for the documents, committed with this target as their generator
.PHONY: layout-png
layout-png: layouts
	for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/png.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; done

# datasheet plots, committed with this target as their generator; PLOTS names
# other run folders (python3 doc/plots.py --help), by default each bench's signoff sim folder
.PHONY: datasheet-png
datasheet-png:
	python3 doc/plots.py $(PLOTS) --out doc

include rtl/cosim.mk

test: all
	python3 -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# PRBS7 sources: 16 settling bits, then two whole periods. Each swing sets the
# pads' settled amplitude in PRBS7's longest runs to 200 mVppd at tt, and at
# 8 Gb/s those runs are too short for the pads to settle as far.
build/prbs7_6g.inc: stoic/prbs.py Makefile
	@mkdir -p build
	python3 -m stoic.prbs --rate 6e9 --bits 270 --edge 30e-12 --swing 0.1979 --common 1.1 --start 250e-9 --out $@
build/prbs7_8g.inc: stoic/prbs.py Makefile
	@mkdir -p build
	python3 -m stoic.prbs --rate 8e9 --bits 270 --edge 30e-12 --swing 0.2011 --common 1.1 --start 250e-9 --out $@
# the same drive at 6 Gb/s from 860 ns, around the legs' step in the step bench
build/prbs7_step.inc: stoic/prbs.py Makefile
	@mkdir -p build
	python3 -m stoic.prbs --rate 6e9 --bits 270 --edge 30e-12 --swing 0.1979 --common 1.1 --start 860e-9 --out $@

# whole input at typical
receiver: all
	signoff sim signoff/stoic.toml trim --corner tt --samples 0
	signoff sim signoff/stoic.toml receiver --corner tt
	cp build/signoff/stoic.sim.receiver/spec/receiver/tt/eye.png build/eye_tt.png
	@echo "eye plot: build/eye_tt.png"

# block design benches
BLOCKS := esd_cap cml term_code comp_offset drivers zdd noise
blocks: all
	for bench in $(BLOCKS); do signoff sim signoff/stoic.toml $$bench || exit 1; done

# crossings and worst-corner mismatch, outside CI
CROSSINGS := ss_lowpass_cold ff_highpass_hot ff_lowpass_hot_low
CROSSING_BENCHES := esd_cap cml term_code comp_offset trim ac receiver track powerdown
.PHONY: crossings mismatch-worst
crossings: all
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	done; done; exit $$status

mismatch-worst: all
	signoff sim signoff/stoic.toml trim --corner ss_cold --at vdd=1.98 --samples 30
	signoff sim signoff/stoic_comp.toml comp_offset --corner tt --samples 30

# trim logic through the stock OpenROAD flow
.PHONY: flow
flow:
	bash flow/run.sh

# records from the model, outside CI: the model bench writes its fitted parameters at every corner
MODEL_PARAMS := $(foreach corner,tt ss_hot ss_cold ff_cold ff_hot,build/signoff/stoic.sim.model/spec/model/$(corner)/model.inc)
RECORDS := codes drift rext sdd11
.PHONY: model-params records $(RECORDS:%=record-%)
model-params: $(MODEL_PARAMS)

$(MODEL_PARAMS) &: $(MODELS) $(NETLISTS) $(GDS) benches/model.py stoic/fit.py
	signoff sim signoff/stoic.toml model -j 2

$(RECORDS:%=record-%): record-%: $(MODEL_PARAMS) model
	python3 benches/records.py $*

records: $(MODEL_PARAMS) model
	@status=0; for record in $(RECORDS); do python3 benches/records.py $$record || status=1; done; exit $$status
