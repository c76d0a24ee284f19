# dalen-photorx build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := tia idac5 tsw cmp_hyst outbuf bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists layout tools test main clean

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf cell as a subcircuit.
# xschem fails without $(HOME)/.xschem, and needs undo in memory when many start at once.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<)
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Draw the amplifier core, GDS and .mag in build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/tia.gds

build/layout/tia.gds: layout/tia.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< | grep -v '^Moving label'
	@test -s $@

clean:
	rm -rf build

# Install the test runner where it is missing
tools:
	python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --quiet pytest

# Measurement tests, then the sign-off of the receiver and of the drawn amplifier
test: tools netlists layout
	python3 -m pytest -q tests
	signoff run signoff/photorx.toml
	signoff run signoff/tia.toml

# Main job: 20 uA PRBS7 at the typical corner
main: netlists
	signoff sim signoff/photorx.toml prbs_20u --corner tt
