# hatsense build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := hs_bias hs_frontend hs_scnet hs_ota hs_quant
NETLISTS := $(patsubst %,build/%.spice,$(LEAVES))
DRIVES := build/drive_mod_run.spice build/drive_mod_sweep.spice build/drive_supply.spice \
    build/clock_ctrl.spice build/drive_compare.spice
XSCHEM_HOME := build/xschem_home

.PHONY: all netlists test conversion signoff settings clean

all: netlists

netlists: $(NETLISTS) $(DRIVES)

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

# Whole-macro drivers, written by benches/drive.py
build/drive_mod_run.spice: benches/drive.py | build
	python3 $< --cycles 200 --flip 100 --out $@

build/drive_mod_sweep.spice: benches/drive.py | build
	python3 $< --cycles 60 --flip 30 --out $@

build/drive_supply.spice: benches/drive.py | build
	python3 $< --cycles 25 --out $@

build/drive_compare.spice: benches/drive.py | build
	python3 $< --cycles 30 --out $@

build/clock_ctrl.spice: benches/drive.py | build
	python3 $< --clock-only --cycles 26 --first-edge 1 --out $@

test: netlists
	python3 -m pytest -q tests

# Run one 200-cycle conversion at typical, prints count and mu
conversion: netlists
	signoff sim signoff/hatsense.toml mod_run --corner tt

signoff: netlists
	signoff run signoff/hatsense.toml

# Compare the first 30 cycles at tt with a reltol 1e-4, 0.5 ns step reference
settings: netlists
	signoff sim sweeps/settings.toml settings_check --corner tt --out build/settings

clean:
	rm -rf build
