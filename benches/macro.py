#!/usr/bin/env python3
# hatsense whole-macro transients in parts

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import drive  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Second-order gear, with the step cap of each try below
OPTIONS = "method=gear maxord=2 reltol=1e-3 rshunt=1e12"

# Each part ends in the middle of a ph2, when no logic switches
PART_CYCLES = 20
CUT_PHASE = 0.75
# Each try of one part: breakpoint grid step and offset, and step cap. The
# 1 ns grid takes two thirds of the points of the 0.5 ns one but stopped in
# about one part in ten. A slow decision of the quantizer also stopped runs
# 30 ns to 55 ns after a rising edge, past the grid, at the same instant in
# every try. So a part that stops is run again on a finer grid, with dense
# breakpoints around every time at which a try of that part stopped.
TRIES = ((1e-9, 0.0, "20n"), (0.5e-9, 0.0, "10n"), (0.5e-9, 0.17e-9, "5n"),
         (0.5e-9, 0.0, "5n"), (0.25e-9, 0.05e-9, "2n"), (0.25e-9, 0.0, "2n"))
# Dense breakpoints from 20 ns before a stop to 10 ns after it
DENSE_BEFORE = 20e-9
DENSE_AFTER = 10e-9
DENSE_STEP = 0.05e-9

STOP_TIME = re.compile(r"timestep too small; time = ([0-9.eE+-]+)", re.I)

# bs follows the bit latch, which moves only at a decision of the quantizer,
# while clk is high. A move with clk low, seen at fast_hot, was the
# integration landing a closed kit latch in its other state in one step: the
# charge of the latch's inner nodes lies below ngspice's chgtol, so the
# truncation error check does not see it. A part that shows such a move is
# run again with the next try and a chgtol below that charge; chgtol 1 fC on
# every part would cost about 68 % more time.
JUMP_OPTIONS = "chgtol=1e-15"

VECTORS = "v(clk) v(bs) v(xdut.vbe) v(xdut.sel_a) v(chop) v(xdut.vint) v(xdut.vg) i(vdd)"

DECK = """* hatsense {title}
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/spice/hatsense.spice
.include {root}/spice/hs_ctrl.spice
.include {drive}
{forced}{state}
.option {options}

* The drivers and the load have their own supply, so i(vdd) is the macro's
{supplies}
xdrive VDRV 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 macro_drive
xdut VDD 0 clk rst_int chop trim5 trim4 trim3 trim2 trim1 trim0 bs {macro}

* load bs with the decimation flip-flop, clocked on the falling edge
xload bs_q bs_qn clk_n bs VDRV VDRV 0 sg13g2_dfrbp_1
xclkn clk_n clk VDRV 0 sg13g2_inv_1

.control
{temperature}save {vectors}
tran 5n {stop_ns:.4f}n 0 {max_step}{uic}
let end_time = time[length(time) - 1]
if end_time < {stop_ns:.4f}n * 0.9999
  echo "{title}: transient stopped early"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata {record} {vectors}
wrnodev {next_state}
rusage time tranpoints
quit 0
.endc
.end
"""

# Ramp the supply from zero in the first part, so every run starts from the
# same state and no operating point of the whole macro is needed. At -40 C the
# npn13G2 models stalled at a few tenths of a volt with 20 ns steps, so the
# ramp is a part of its own with short steps, and each try ramps at its own
# rate with its own step cap.
FIRST_SUPPLIES = "vdd VDD 0 PWL(0 0 {ramp} {{vdd}})\nvdrive VDRV 0 PWL(0 0 {ramp} {{vdd}})"
POWER_UP_END = drive.FIRST_EDGE - 0.25 * drive.PERIOD
RAMPS = (("1.5u", "2n"), ("1.2u", "1n"), ("1u", "2n"), ("0.7u", "0.5n"))
LATER_SUPPLIES = "vdd VDD 0 {vdd}\nvdrive VDRV 0 {vdd}"

# Nodes of ideal sources, which take no initial condition
SOURCE_NODES = re.compile(r"v\((vdd|vdrv|xdrive\.(clk_src|rst_src|chop_src|grid))\)", re.I)

# The macro with a stand-in for hs_quant, for runs whose decisions are given
FORCED_MACRO = "hatsense_forced"


def forced_macro(text):
    """hatsense.spice with hs_quant replaced by the stand-in forced_quant."""
    lines = text.splitlines()
    quantizers = [index for index, line in enumerate(lines)
                  if line.split()[:1] and line.split()[0].lower() == "xquant"]
    if len(quantizers) != 1 or not lines[quantizers[0]].rstrip().endswith(" hs_quant"):
        raise RunError("hatsense.spice has no single xquant line ending in hs_quant")
    lines[quantizers[0]] = lines[quantizers[0]].rstrip()[:-len("hs_quant")] + "forced_quant"
    out = "\n".join(lines) + "\n"
    if out.count(".subckt hatsense ") != 1 or out.count(".ends hatsense") != 1:
        raise RunError("hatsense.spice has no single hatsense subcircuit")
    return out.replace(".subckt hatsense ", f".subckt {FORCED_MACRO} ").replace(
        ".ends hatsense", f".ends {FORCED_MACRO}")


FAILURES = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|aborted|stopped early")


class RunError(Exception):
    pass


def failed(log_path, returncode):
    """Reasons that a run's results are worthless, empty when it is good."""
    if returncode != 0:
        return [f"exit code {returncode}"]
    with open(log_path) as handle:
        lines = handle.read().lower().splitlines()
    return [line.strip() for line in lines if FAILURES.search(line)]


def stop_time(log_path):
    """Time at which a run stopped on "timestep too small", None when it did not."""
    with open(log_path) as handle:
        match = STOP_TIME.search(handle.read())
    return float(match.group(1)) if match else None


def bit_moves_with_clock_low(header, rows):
    """Times at which bs crosses half the supply while clk is low, after the first edge."""
    columns = {name.lower(): index for index, name in enumerate(header)}
    missing = [name for name in ("time", "v(clk)", "v(bs)") if name not in columns]
    if missing:
        raise RunError(f"the record has no {', '.join(missing)}")
    time_points = rows[:, columns["time"]]
    clock = rows[:, columns["v(clk)"]]
    bit = rows[:, columns["v(bs)"]]
    level = 0.5 * clock.max()
    above = bit > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    moments = time_points[index + 1]
    low = clock[index + 1] < level
    return [float(moment) for moment, flag in zip(moments, low)
            if flag and moment > drive.FIRST_EDGE]


def part_bounds(total_cycles, part_cycles=PART_CYCLES):
    """Start and stop times of the parts of a run of total_cycles clock cycles.

    The first part is the supply ramp alone, up to POWER_UP_END.
    """
    stop = drive.FIRST_EDGE + (total_cycles + 0.6) * drive.PERIOD
    cuts = [drive.FIRST_EDGE + (cycle + CUT_PHASE) * drive.PERIOD
            for cycle in range(part_cycles, total_cycles, part_cycles)]
    bounds = [0.0, POWER_UP_END] + cuts + [stop]
    return list(zip(bounds[:-1], bounds[1:]))


def state_lines(path):
    """The .ic lines of a saved state, less the nodes of ideal sources."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.startswith(".ic")]
    if not lines:
        raise RunError(f"{path}: no saved node voltages")
    return "\n".join(line for line in lines if not SOURCE_NODES.search(line))


def write_part(folder, tag, index, start, stop, settings, attempt, state, environ, stops=(),
               jumped=False):
    """Deck and driver of one try of one part. Returns the deck's path.

    stops holds the times, in the run's own time, at which earlier tries
    stopped. jumped adds JUMP_OPTIONS, after an earlier try in which bs moved
    with clk low.
    """
    drive_path = os.path.join(folder, f"{tag}_{index}_drive.spice")
    tries = settings.get("tries", TRIES)
    step, offset, max_step = tries[attempt % len(tries)]
    max_step = settings.get("max_step", max_step)
    dense = [(moment + (DENSE_AFTER - DENSE_BEFORE) / 2, (DENSE_AFTER + DENSE_BEFORE) / 2,
              DENSE_STEP) for moment in stops]
    with open(drive_path, "w") as handle:
        handle.write(drive.subcircuit(settings["cycles"], settings["settle"], settings["flip"],
                                      start=start, stop=stop, grid_offset=offset, grid_step=step,
                                      dense=dense, flips=settings.get("flips")))
    forced = ""
    if settings.get("decisions") is not None:
        quantizer_path = os.path.join(folder, f"{tag}_{index}_quant.spice")
        with open(quantizer_path, "w") as handle:
            handle.write(drive.forced_quantizer(settings["decisions"], start=start, stop=stop))
        macro_path = os.path.join(folder, f"{tag}_macro.spice")
        with open(os.path.join(os.getcwd(), "spice", "hatsense.spice")) as handle:
            text = forced_macro(handle.read())
        with open(macro_path, "w") as handle:
            handle.write(text)
        forced = f".include {quantizer_path}\n.include {macro_path}\n"
    first = state is None
    ramp, ramp_step = RAMPS[attempt % len(RAMPS)]
    celsius = settings.get("celsius")
    text = DECK.format(
        title=f"{tag} part {index}", header=environ["SIGNOFF_HEADER"],
        netlist=environ["SIGNOFF_NETLIST"], stdcells=os.path.join(environ["PDK_ROOT"], STDCELLS),
        root=os.getcwd(), drive=drive_path, forced=forced,
        macro=FORCED_MACRO if forced else "hatsense",
        state="" if first else "* state at the end of the part before\n" + state_lines(state),
        options=settings.get("options", OPTIONS) + (" " + JUMP_OPTIONS if jumped else ""),
        supplies=FIRST_SUPPLIES.format(ramp=ramp) if first else LATER_SUPPLIES,
        temperature=f"option temp={celsius}\n" if celsius is not None else "",
        vectors=VECTORS, stop_ns=(stop - start) * 1e9,
        max_step=ramp_step if first else max_step,
        uic=" uic" if first else "",
        record=f"{tag}_{index}.txt", next_state=f"{tag}_{index}.ic")
    deck = os.path.join(folder, f"{tag}_{index}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    return deck


def progress_line(tag, index, parts, stop, total, seconds):
    """Cycles done of a run, seconds a cycle and minutes left, after one part."""
    done = min(max((stop - drive.FIRST_EDGE) / drive.PERIOD, 0.0), total)
    text = f"macro: {tag} part {index} of {parts - 1} done, {stop * 1e6:.2f} us, {done:.0f} of {total} cycles"
    if done >= 1:
        per_cycle = seconds / done
        text += f", {per_cycle:.1f} s a cycle, {per_cycle * (total - done) / 60:.1f} min left"
    return text


def load_record(path):
    """Header and rows of a wrdata file."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise RunError(f"{path}: unreadable record")
    return header, rows


def run(folder, tag, settings, environ=None):
    """Run a whole-macro transient part by part. Returns the path of its whole record.

    A part that stops, or in which bs moves while clk is low, is run again
    from the same saved state with the next settings of TRIES.
    """
    environ = os.environ if environ is None else environ
    total = settings["settle"] + settings["cycles"]
    state = None
    header = None
    pieces = []
    started = time.monotonic()
    bounds = part_bounds(total, settings.get("part_cycles", PART_CYCLES))
    for index, (start, stop) in enumerate(bounds):
        stops = []
        jumped = False
        for attempt in range(len(settings.get("tries", TRIES))):
            deck = write_part(folder, tag, index, start, stop, settings, attempt, state, environ,
                              stops, jumped)
            log_path = f"{deck[:-3]}_try{attempt + 1}.log"
            with open(log_path, "w") as log:
                returncode = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                            stderr=subprocess.STDOUT).returncode
            reasons = failed(log_path, returncode)
            if not reasons:
                header, rows = load_record(os.path.join(folder, f"{tag}_{index}.txt"))
                rows[:, 0] += start
                moves = bit_moves_with_clock_low(header, rows)
                if not moves:
                    break
                reasons = [f"bs moved with clk low at {moves[0] * 1e6:.4f} us"]
                stops.extend(moves)
                jumped = True
            else:
                moment = stop_time(log_path)
                if moment is not None:
                    stops.append(start + moment)
            print(f"macro: {tag} part {index} try {attempt + 1} failed: {reasons[0]}",
                  file=sys.stderr)
        else:
            raise RunError(f"{tag} part {index} failed in every try")
        print(progress_line(tag, index, len(bounds), stop, total, time.monotonic() - started),
              file=sys.stderr, flush=True)
        header, rows = load_record(os.path.join(folder, f"{tag}_{index}.txt"))
        rows[:, 0] += start
        pieces.append(rows if index == 0 else rows[1:])
        state = os.path.join(folder, f"{tag}_{index}.ic")
    whole = os.path.join(folder, f"{tag}.txt")
    with open(whole, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, np.concatenate(pieces), fmt="%.10e")
    return whole


def run_all(folder, runs, environ=None):
    """Several runs side by side, one ngspice thread each. Maps each tag to its record or error."""
    def one(item):
        tag, settings = item
        try:
            return tag, run(folder, tag, settings, environ)
        except (RunError, OSError) as error:
            return tag, error
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        return dict(pool.map(one, runs))
