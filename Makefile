# hatsense build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := hs_bias hs_frontend hs_scnet hs_ota hs_quant
NETLISTS := $(patsubst %,build/%.spice,$(LEAVES))
XSCHEM_HOME := build/xschem_home
LAYOUTS := hs_ota
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout test conversion signoff clean

all: netlists

netlists: $(NETLISTS)

# Netlist one leaf as a subcircuit. xschem comments out the top .subckt and
# .ends lines unless in LVS mode, whose device lines do not simulate, so
# they are uncommented here.
build/%.spice: xschem/%.sch | build
	@mkdir -p $(XSCHEM_HOME)/.xschem build/xschem_$*
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(abspath build/xschem_$*) $< >build/xschem_$*/log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/xschem_$*/$*.spice >$@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

build:
	mkdir -p build

layout: $(patsubst %,build/layout/%.gds,$(LAYOUTS))

# Draw one cell with its Magic script, headless. Magic leaves EXTBlock out
# of the GDS, and without it an rppd is no device.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && LAYOUT_GDS=$*.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../$< </dev/null >$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }
	$(PYTHON_EXE) layout/add_extblock.py $@

test: netlists layout
	python3 -m pytest -q tests

# Run one 200-cycle conversion at typical, prints count and mu
conversion: netlists
	signoff sim signoff/hatsense.toml mod_run --corner tt

signoff: netlists layout
	signoff run signoff/hatsense.toml

clean:
	rm -rf build
