# Weytone build and checks

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := core buffer bias
XSCHEM_HOME := $(abspath build/home)

export PDK_ROOT PDK

.PHONY: all netlists clean

all: netlists layout

netlists: $(BLOCKS:%=build/netlist/%.spice) $(BLOCKS:%=build/lvs/%.spice) build/probes.inc

# xschem exits 1 with no netlist where HOME has no .xschem, so give it its own
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set lvs_ignore 0; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# wire loads carry lvs_ignore=open and drop out here
build/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set lvs_ignore 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# nets that the stress figures read, from the netlists just built
build/probes.inc: $(BLOCKS:%=build/netlist/%.spice) netlist/weytone.spice weytone/stress.py
	$(PYTHON) -m weytone.stress $(BLOCKS:%=build/netlist/%.spice) netlist/weytone.spice > $@.tmp
	mv $@.tmp $@

clean:
	rm -rf build

.PHONY: test typical

# the tests: measurement code, then the whole sign-off
test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/weytone.toml

# the macro at typical: frequency, power, current and stress
typical: netlists
	signoff sim signoff/weytone.toml tune --corner tt

.PHONY: layout pictures

# core and buffer drawn from the kit's PCells, one PCell at a time
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := core buffer
export KLAYOUT_PATH

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r $< -rd out=$@

# the pictures in doc/, committed
pictures: layout
	for block in $(DRAWN); do \
	  $(KLAYOUT) -zz -r layout/picture.py -rd gds=build/gds/$$block.gds -rd png=doc/layout_$$block.png || exit 1; \
	done

.PHONY: span buffer-gain cold-runs

# recorded outside CI, tables in doc/
span: netlists
	$(PYTHON) -m benches.record span

buffer-gain: netlists
	$(PYTHON) -m benches.record buffer

cold-runs: netlists
	$(PYTHON) -m benches.record cold
