# Weytone build and checks

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := core buffer bias
XSCHEM_HOME := $(abspath build/home)

export PDK_ROOT PDK

.PHONY: all netlists clean

all: netlists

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

.PHONY: span op-sweep crossings buffer-gain cold-runs

# recorded outside CI through signoff/record.toml, tables in doc/
span: netlists
	$(PYTHON) -m benches.record span

op-sweep: netlists
	$(PYTHON) -m benches.record op-sweep

crossings: netlists
	$(PYTHON) -m benches.record crossings

buffer-gain: netlists
	$(PYTHON) -m benches.record buffer

cold-runs: netlists
	$(PYTHON) -m benches.record cold
