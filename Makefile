# hatsense build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := hs_bias hs_frontend hs_scnet hs_ota hs_quant
NETLISTS := $(patsubst %,build/%.spice,$(LEAVES))
XSCHEM_HOME := build/xschem_home

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := hs_quant
GDS := $(patsubst %,build/layout/%.gds,$(LAYOUTS))
LVS_NETLISTS := $(patsubst %,build/lvs/%.spice,$(LAYOUTS))

.PHONY: all netlists layout figures test conversion signoff clean

all: netlists

netlists: $(NETLISTS) $(LVS_NETLISTS)

# Netlist one leaf as a subcircuit. xschem comments out the top .subckt and
# .ends lines unless in LVS mode, whose device lines do not simulate, so
# they are uncommented here.
build/%.spice: xschem/%.sch | build
	@mkdir -p $(XSCHEM_HOME)/.xschem build/xschem_$*
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(abspath build/xschem_$*) $< >build/xschem_$*/log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/xschem_$*/$*.spice >$@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# Netlist a drawn leaf for LVS, leaving out the parts marked lvs_ignore
# (estimates of well and wire capacitance that the extraction replaces)
build/lvs/%.spice: xschem/%.sch | build
	@mkdir -p $(XSCHEM_HOME)/.xschem build/xschem_lvs_$* build/lvs
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set lvs_ignore 1' -o $(abspath build/xschem_lvs_$*) $< >build/xschem_lvs_$*/log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/xschem_lvs_$*/$*.spice >$@
	@grep -q '^\.subckt $* ' $@ || { echo "LVS netlist of $* has no .subckt line"; exit 1; }

build:
	mkdir -p build

layout: $(GDS)

# Draw one cell with its Magic script, headless
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 \
	    || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

# Schematic and layout pictures in doc/
figures: netlists layout
	doc/figures.sh

test: netlists
	python3 -m pytest -q tests

# Run one 200-cycle conversion at typical, prints count and mu
conversion: netlists
	signoff sim signoff/hatsense.toml mod_run --corner tt

signoff: netlists
	signoff run signoff/hatsense.toml

clean:
	rm -rf build
