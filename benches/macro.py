#!/usr/bin/env python3
# hatsense whole-macro decks for command benches

import os
import re
import subprocess
import sys

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Second-order gear with a 20 ns step cap, as in mod_run
OPTIONS = "method=gear maxord=2 reltol=1e-3 rshunt=1e12"
MAX_STEP = "20n"

DECK = """* hatsense {title}
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/spice/hatsense.spice
.include {root}/spice/hs_ctrl.spice
.include {root}/build/{drive}

.option {options}

vdd VDD 0 PWL(0 0 1u {{vdd}})
xdrive VDD 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 macro_drive
xdut VDD 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 bs hatsense
xload bs_q bs_qn clk_n bs VDD VDD 0 sg13g2_dfrbp_1
xclkn clk_n clk VDD 0 sg13g2_inv_1

.control
{temperature}save {vectors}
tran 5n {stop}u 0 {max_step} uic
let end_time = time[length(time) - 1]
if end_time < {stop}u - 0.1u
  echo "{title}: transient stopped early"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata {record} {vectors}
rusage time tranpoints
quit 0
.endc
.end
"""

VECTORS = "v(clk) v(bs) v(xdut.vbe) v(xdut.sel_a) v(chop) v(xdut.vint) v(xdut.vg)"

FAILURES = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|aborted|stopped early")


def write_deck(path, title, drive, stop_us, record, celsius=None, options=OPTIONS,
               max_step=MAX_STEP, environ=None):
    """One whole-macro deck on the netlists that signoff supplies."""
    environ = os.environ if environ is None else environ
    temperature = f"option temp={celsius}\n" if celsius is not None else ""
    text = DECK.format(title=title, header=environ["SIGNOFF_HEADER"],
                       netlist=environ["SIGNOFF_NETLIST"],
                       stdcells=os.path.join(environ["PDK_ROOT"], STDCELLS),
                       root=os.getcwd(), drive=drive, options=options, temperature=temperature,
                       vectors=VECTORS, stop=f"{stop_us:g}", max_step=max_step, record=record)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def failed(log_path, returncode):
    """Reasons that a run's results are worthless, empty when it is good."""
    if returncode != 0:
        return [f"exit code {returncode}"]
    with open(log_path) as handle:
        lines = handle.read().lower().splitlines()
    return [line.strip() for line in lines if FAILURES.search(line)]


def run_all(decks, folder):
    """Run every deck at once, one ngspice thread each. True when all ran to their end."""
    runs = []
    for name, deck in decks:
        log_path = deck[:-3] + ".log"
        print(f"macro: starting {name}", file=sys.stderr)
        log = open(log_path, "w")
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        runs.append((name, process, log, log_path))
    good = True
    for name, process, log, log_path in runs:
        returncode = process.wait()
        log.close()
        reasons = failed(log_path, returncode)
        if reasons:
            print(f"macro: {name} failed: {reasons[0]}", file=sys.stderr)
            good = False
        else:
            print(f"macro: {name} done", file=sys.stderr)
    return good
