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

netlists: $(BLOCKS:%=build/netlist/%.spice) $(BLOCKS:%=build/lvs/%.spice)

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

clean:
	rm -rf build
