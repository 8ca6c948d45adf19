# hatsense build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := hs_bias hs_frontend hs_scnet hs_ota hs_quant
NETLISTS := $(patsubst %,build/%.spice,$(LEAVES))
DRIVES := build/clock_ctrl.spice
XSCHEM_HOME := build/xschem_home
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := hs_quant hs_ota
GDS := $(patsubst %,build/layout/%.gds,$(LAYOUTS))
LVS_NETLISTS := build/lvs/hs_quant.spice

.PHONY: all netlists layout figures test conversion signoff settings crossings rules transfer model_checks agreement selfheating trim_mismatch logic flow clean

all: netlists layout

netlists: $(NETLISTS) $(LVS_NETLISTS) $(DRIVES)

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

# Clock of ctrl_check, written by benches/drive.py. The whole-macro benches
# write their own drivers, a part of a run at a time.
build/clock_ctrl.spice: benches/drive.py | build
	python3 $< --clock-only --cycles 26 --first-edge 1 --out $@

layout: $(GDS)

# Draw each cell with its Magic script, headless
build/layout/hs_quant.gds: layout/hs_quant.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/hs_quant.log 2>&1 \
	    || { tail -20 build/layout/hs_quant.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/hs_quant.log; echo "magic wrote no $@"; exit 1; }

# Magic leaves EXTBlock out of the GDS, and without it an rppd is no device
build/layout/hs_ota.gds: layout/hs_ota.tcl layout/add_extblock.py
	@mkdir -p build/layout
	cd build/layout && LAYOUT_GDS=hs_ota.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../$< </dev/null >hs_ota.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/hs_ota.log"; exit 1; }
	$(or $(PYTHON_EXE),python3) layout/add_extblock.py $@

# Schematic and layout pictures in doc/
figures: netlists layout
	doc/figures.sh

test: netlists layout
	python3 -m pytest -q tests

# Run one 200-cycle conversion at typical with its progress, prints the
# count, mu and the reading in degrees
conversion: netlists layout
	python3 benches/conversion.py

signoff: netlists layout
	signoff run signoff/hatsense.toml

# Compare the first 30 cycles at tt with a reltol 1e-4, 0.5 ns step reference
settings: netlists layout
	signoff sim sweeps/settings.toml settings_check --corner tt --out build/settings

# Run every block bench at every crossing corner of the configuration, two at
# a time, then collect signoff's tables. Each run keeps its own folder and exit code.
crossings: netlists
	rm -rf build/crossings
	mkdir -p build/crossings
	python3 crossings/collect.py --config crossings/crossings.toml --list >build/crossings/runs
	xargs -P 2 -L 1 sh -c 'echo "crossings: $$0 at $$1"; \
	    signoff sim crossings/crossings.toml $$0 --corner $$1 --out build/crossings/$$0.$$1 \
	        >build/crossings/$$0.$$1.out 2>&1; echo $$? >build/crossings/$$0.$$1.rc' <build/crossings/runs
	python3 crossings/collect.py --runs build/crossings --config crossings/crossings.toml \
	    --rst doc/crossings_figures.rst

# Trim law of hs_frontend on 30 mismatch samples at slow_cold
trim_mismatch: netlists
	signoff sim -j 2 sweeps/trim.toml trim_steps --corner slow_cold --out build/trim_mismatch

# Fit A, B, the trim target and the trim step on the typical corner's model.
# Writes the generated model/transfer.json and model/typical_params.txt.
MODEL_RUN := build/transfer/spec/transfer/tt
transfer: netlists layout
	signoff sim sweeps/model.toml transfer --corner tt --out build/transfer
	cp $(MODEL_RUN)/transfer.json model/transfer.json
	cp $(MODEL_RUN)/typical_params.txt model/typical_params.txt

# The model with the OTA offset and 3-sigma mismatch at the three corners, and
# the trim at the crossed bipolar and resistor corners, two runs at a time
model_checks: netlists layout
	rm -rf build/model_checks
	mkdir -p build/model_checks
	printf '%s\n' "variants tt" "variants slow_cold" "variants fast_hot" "trim hbtw_resb" \
	    "trim hbtb_resw" "trim slow_cold" "trim fast_hot" >build/model_checks/runs
	xargs -P 2 -L 1 sh -c 'echo "model_checks: $$0 at $$1"; \
	    signoff sim sweeps/model.toml $$0 --corner $$1 --out build/model_checks/$$0.$$1 \
	        >build/model_checks/$$0.$$1.out 2>&1; echo $$? >build/model_checks/$$0.$$1.rc' \
	    <build/model_checks/runs
	python3 model/checks.py collect --dir build/model_checks --rst doc/model_checks_figures.rst

# Compare the model with the transistors over mod_run's record at a second
# temperature of each corner, two runs at a time
AGREEMENT_CORNERS := tt_cold tt_hot slow_27 fast_27
agreement: netlists layout
	rm -rf build/agreement
	mkdir -p build/agreement
	printf '%s\n' $(AGREEMENT_CORNERS) | xargs -P 2 -I {} sh -c 'echo "agreement: mod_run at {}"; \
	    signoff sim sweeps/agreement.toml mod_run --corner {} --out build/agreement/{} \
	        >build/agreement/{}.out 2>&1; echo $$? >build/agreement/{}.rc'
	python3 model/checks.py agreement --dir build/agreement --rst doc/agreement_figures.rst

# QA's operating points with selft=0 and selft=1 against the model's own
# self-heating at the three corners. The fit in each run keeps two ngspice
# runs going, so the corners run one after another.
SELFHEATING_CORNERS := tt slow_cold fast_hot
selfheating: netlists layout
	rm -rf build/selfheating
	mkdir -p build/selfheating
	printf '%s\n' $(SELFHEATING_CORNERS) | xargs -P 1 -I {} sh -c 'echo "selfheating: at {}"; \
	    signoff sim sweeps/selfheating.toml selfheating --corner {} --out build/selfheating/{} \
	        >build/selfheating/{}.out 2>&1; echo $$? >build/selfheating/{}.rc'
	python3 model/selfheating.py collect --dir build/selfheating --corners $(SELFHEATING_CORNERS) \
	    --rst doc/selfheating_figures.rst

# Run hs_decim's testbench around the model in Icarus
logic:
	python3 benches/logic_bench.py

# Take hs_decim through the stock flow into build/logic_flow
flow:
	python3 benches/logic_flow.py

# Check LU.b and the wide-metal spacing rules on every drawn cell
rules:
	@ls build/layout/*.gds >/dev/null 2>&1 || { echo "rules: no GDS in build/layout"; exit 1; }
	python3 layout/rules.py build/layout/*.gds

clean:
	rm -rf build
