# Weytone build and checks

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := core buffer bias prescaler
# the prescaler's netlist carries its input stage, mixer and latch
PRESCALER_PARTS := $(wildcard xschem/prescaler*.sch xschem/prescaler*.sym)
XSCHEM_HOME := $(abspath build/home)

export PDK_ROOT PDK FLOW_HOME

.PHONY: all netlists clean

all: netlists layout

netlists: $(BLOCKS:%=build/netlist/%.spice) $(BLOCKS:%=build/lvs/%.spice) build/probes.inc build/probes_div.inc \
  build/loop.inc

# xschem exits 1 with no netlist where HOME has no .xschem, so give it its own
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set lvs_ignore 0; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	  -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# wire loads carry lvs_ignore=open and drop out here
build/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set lvs_ignore 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	  -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

build/netlist/prescaler.spice build/lvs/prescaler.spice: $(PRESCALER_PARTS)

# nets that the stress figures read, from the netlists just built
build/probes.inc: $(BLOCKS:%=build/netlist/%.spice) netlist/weytone.spice weytone/stress.py
	$(PYTHON) -m weytone.stress $(BLOCKS:%=build/netlist/%.spice) netlist/weytone.spice > $@.tmp
	mv $@.tmp $@

# the same for the whole macro with its prescaler, which the tune bench runs
build/probes_div.inc: $(BLOCKS:%=build/netlist/%.spice) netlist/weytone.spice weytone/stress.py
	$(PYTHON) -m weytone.stress --top weytone_div_open \
	  --nets "vcc vccd 0 vtune iref en outp outn divp divn tankp tankn tankp tankn emitp emitn" \
	  $(BLOCKS:%=build/netlist/%.spice) netlist/weytone.spice > $@.tmp
	mv $@.tmp $@

# the loop bench's test currents across each T1 and its copies of T1, from the same netlists
build/loop.inc: $(BLOCKS:%=build/netlist/%.spice) netlist/weytone.spice weytone/stress.py
	$(PYTHON) -m weytone.stress --loop $(BLOCKS:%=build/netlist/%.spice) netlist/weytone.spice > $@.tmp
	mv $@.tmp $@

clean:
	rm -rf build

.PHONY: test typical

# the tests: measurement code, then every configuration whole; a failed
# configuration does not stop the next, but fails the target
CONFIGS := core buffer weytone
test: netlists layout merged
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

# the macro at typical: frequency, power, current and stress
typical: netlists
	signoff sim signoff/weytone.toml tune --corner tt

.PHONY: chirp-table

# the chirp logic's breakpoint table and the bench's curve table, from CURVE=path
chirp-table:
	@test -n "$(CURVE)" || { echo "no curve: make chirp-table CURVE=path"; exit 1; }
	$(PYTHON) -m weytone.chirp_table $(CURVE)

# the committed chirp table over whole chirps, on the model's curve at every corner; signoff
# sim exits non-zero on the rows that the model misses, and a missing curve stops the record
MODEL_CORNERS := tt slow_hot slow_cold fast_hot
.PHONY: chirp-linearity datasheet-plots
chirp-linearity: netlists layout merged
	-signoff sim signoff/weytone.toml model --out build/model_corners
	$(PYTHON) -m benches.chirp_linearity \
	  $(foreach corner,$(MODEL_CORNERS),$(corner)=build/model_corners/spec/model/$(corner)/curve.csv)

# the model against the transistors at every corner
.PHONY: model-agreement
model-agreement: netlists layout merged
	-signoff sim signoff/weytone.toml model --out build/model_whole
	$(PYTHON) -m benches.model_record build/model_whole/spec

# the datasheet's plots from a sign-off run of signoff/weytone.toml, committed
RUN ?= build/signoff/weytone/spec
datasheet-plots:
	$(PYTHON) -m weytone.datasheet_plots $(RUN)

# the model at typical, and the chirp tables from its curve; signoff sim exits non-zero
# on the rows that the model misses, and a missing curve stops the table
.PHONY: chirp-curve
chirp-curve: netlists layout merged
	-signoff sim signoff/weytone.toml model --corner tt --out build/model_tt
	$(MAKE) chirp-table CURVE=build/model_tt/spec/model/tt/curve.csv

.PHONY: layout merged pictures

# core and buffer drawn from the kit's PCells, one PCell at a time
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := core buffer
export KLAYOUT_PATH

layout: $(DRAWN:%=build/gds/%.gds)

# Magic's extraction gives every MOS finger its own instance, which slows the
# macro's transients more than tenfold, so the parallel fingers are merged first
merged: $(DRAWN:%=build/merged/%.spice)

build/extracted/%.spice: build/gds/%.gds build/lvs/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

build/merged/%.spice: build/extracted/%.spice layout/merge.py
	@mkdir -p $(@D)
	$(PYTHON) layout/merge.py $< $@

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r $< -rd out=$@

# the pictures in doc/, committed
pictures: layout
	for block in $(DRAWN); do \
	  $(KLAYOUT) -zz -r layout/picture.py -rd gds=build/gds/$$block.gds -rd png=doc/layout_$$block.png || exit 1; \
	done

.PHONY: span op-sweep crossings buffer-gain cold-runs loop-check

# recorded outside CI through benches/record.toml, tables in doc/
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

# the loop bench against noise-started transients at every corner, doc/loop_check.rst
loop-check: netlists
	$(PYTHON) -m benches.loop_check

.PHONY: chirp-flow chirp-picture

# the chirp logic from RTL to a routed layout, with its slacks at slow and fast
# (FLOW_CORES sets the flow's threads, 2 by default)
CHIRP_GDS := build/chirp_flow/results/ihp-sg13g2/chirp/base/6_final.gds

chirp-flow:
	$(PYTHON) -m benches.chirp_flow

$(CHIRP_GDS): $(wildcard rtl/chirp*) $(wildcard flow/chirp/*)
	$(PYTHON) -m benches.chirp_flow

# the datasheet's picture, committed
chirp-picture: $(CHIRP_GDS)
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$(CHIRP_GDS) -rd png=doc/chirp_layout.png

.PHONY: prescaler-sweep prescaler-enable

# the prescaler alone from a 50 ohm source at every corner, doc/prescaler_sweep.csv and
# its plot; the corners run side by side, one thread each
SWEEP_CORNERS := tt slow_hot slow_cold fast_hot
prescaler-sweep: netlists
	rm -rf build/prescaler_sweep build/prescaler_marks/sweep_*
	$(MAKE) -j 4 $(SWEEP_CORNERS:%=build/prescaler_marks/sweep_%)
	$(PYTHON) -m benches.prescaler_record build/prescaler_sweep

build/prescaler_marks/sweep_%:
	signoff sim benches/record.toml prescaler_sweep --corner $* -j 1 --out build/prescaler_sweep/$*
	@mkdir -p $(@D) && touch $@

# the prescaler alone at enable, at slow_cold and slow_hot side by side; figures in the
# run logs
prescaler-enable: netlists
	rm -rf build/prescaler_enable build/prescaler_marks/enable_*
	$(MAKE) -j 2 build/prescaler_marks/enable_slow_cold build/prescaler_marks/enable_slow_hot

build/prescaler_marks/enable_%:
	signoff sim benches/record.toml prescaler_enable --corner $* -j 1 --out build/prescaler_enable/$*
	@mkdir -p $(@D) && touch $@

.PHONY: en-input

# the en pin's input capacitance at en high and low, from an AC run of the whole macro at
# every corner; figures in the command's output and the run logs
en-input: netlists
	rm -rf build/en_input
	signoff sim benches/record.toml en_input --corner tt,slow_hot,slow_cold,fast_hot -j 1 --out build/en_input
