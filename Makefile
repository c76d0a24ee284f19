# dalen-photorx build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := tia idac5 tsw cmp_hyst outbuf bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists layout tools test main clean crossings logic flow datasheet model_records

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
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@test -s $@

clean:
	rm -rf build

# Install the Python packages that the project imports
tools:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Measurement tests, then the sign-off of the receiver and of the drawn amplifier
test: tools netlists layout
	python3 -m pytest -q tests
	signoff run signoff/photorx.toml
	signoff run signoff/tia.toml

# Main job: 20 uA PRBS7 at the typical corner
main: netlists layout
	signoff sim signoff/photorx.toml prbs_20u --corner tt

# Shortest bench of each block at the passives-against-transistors crossings
CROSSING_CORNERS := ff_wcs_cold,ff_wcs_hot,ss_bcs_cold,ss_bcs_hot
CROSSING_JOBS ?= 4
CROSSING_BENCHES := loop loop_dummy loop_dac startup ac_0u prbs_500u
crossings: netlists layout
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) --at vdd=1.08,1.32 \
	    -j $(CROSSING_JOBS) --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; \
	  status=$$?; cat build/crossings/$$bench.log; [ $$status -eq 0 ] || exit 1; \
	done
	python3 doc/crossings_table.py build/crossings $(CROSSING_BENCHES) > build/crossings/table.rst
	@echo "crossings: table in build/crossings/table.rst"
	signoff sim benches/crossings.toml cmp --corner $(CROSSING_CORNERS) --at vdd=1.08,1.32 \
	  -j $(CROSSING_JOBS) --out build/crossings/cmp > build/crossings/cmp.log 2>&1; \
	  status=$$?; grep '^cmp ' build/crossings/cmp.log; exit $$status

# Trim logic bench and reset test in Icarus
logic:
	sh benches/logic/run.sh

# Trim logic through the stock flow, in build/flow
flow:
	sh flow/run.sh

# Datasheet curves and table from a sign-off run
DATASHEET_RUN ?= build/signoff/photorx/spec
datasheet:
	python3 doc/plots.py $(DATASHEET_RUN)
	python3 doc/datasheet_table.py $(DATASHEET_RUN) > doc/datasheet_table.rst

# PRBS15 records on the model, each corner from its own fitted parameters
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
MODEL_RUNS := build/signoff/photorx.sim.model_records/spec/model_records
model_records: netlists layout
	signoff sim signoff/photorx.toml model_records --corner $(MODEL_CORNERS) -j 2
	@for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
	  echo "$$corner:"; grep -E '^model_prbs15_\w+ = ' $(MODEL_RUNS)/$$corner/command.log || exit 1; \
	done
