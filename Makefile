CELLS := stoic_tcoil stoic_esd stoic_term stoic_replica stoic_comp stoic_cml
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HOME ?= /tmp

.PHONY: all netlists test signoff receiver blocks clean
all: netlists cosim

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, which CI starts without
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

include rtl/cosim.mk

test: all
	python3 -m pytest -q tests
	signoff run signoff/stoic.toml

clean:
	rm -rf build
