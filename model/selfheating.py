#!/usr/bin/env python3
# hatsense self-heating of QA

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import blocks  # noqa: E402
import evaluate  # noqa: E402
import fit  # noqa: E402
import steps  # noqa: E402

TRANSFER = HERE / "transfer.json"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# Sanity range of the kit's own junction rise, in K, outside which the
# heated run is taken as not being the running point
RISE_RANGE = (1e-5, 5.0)

# Operating points at one and at p units, in this order
POINT_FIGURES = ("current_1", "vbe_1", "current_p", "vbe_p")
RISE_FIGURES = ("rise_1", "rise_p")

# Options tried in turn on the heated run. The kit's HBT with selft=1 is
# known to stall at zero current and when cold, so a failed operating point
# is retried from the unheated one before the run gives up.
ATTEMPTS = (
    ("plain", ""),
    ("gear", ".option method=gear reltol=1e-4"),
    ("nodeset", ".option method=gear reltol=1e-4\n{nodeset}"),
    ("gmin", ".option method=gear reltol=1e-4 gmin=1e-10 gminsteps=40\n{nodeset}"),
)

TABLE_COLUMNS = (
    ("vbe_1", "VBE_1 (V)"),
    ("delta_vbe", "delta VBE (mV)"),
    ("vbe_1_selft1", "VBE_1 heated (V)"),
    ("delta_vbe_selft1", "delta VBE heated (mV)"),
    ("rise_p_k", "rise at p units (mK)"),
    ("model_rise_p_k", "model rise at p units (mK)"),
    ("sim_shift_uv", "simulated shift (uV)"),
    ("model_shift_uv", "model shift (uV)"),
    ("difference_uv", "model - simulated (uV)"),
    ("sim_shift_c", "simulated shift (C)"),
    ("model_shift_c", "model shift (C)"),
    ("difference_c", "model - simulated (C)"),
)


class SelfHeatingError(Exception):
    pass


def progress(text):
    print(f"selfheating: {text}", file=sys.stderr, flush=True)


# Decks

def heated_netlist(text):
    """The netlist with selft=1 on hs_frontend's XQA and nowhere else."""
    lines = text.splitlines(keepends=True)
    inside, changed = False, 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "hs_frontend"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == "xqa":
            new, count = re.subn(r"\bselft\s*=\s*0\b", "selft=1", line, flags=re.I)
            if count != 1:
                raise SelfHeatingError(f"hs_frontend's XQA has no selft=0 to turn on: {line.strip()}")
            lines[index] = new
            changed += 1
    if changed != 1:
        raise SelfHeatingError(f"found {changed} XQA instances in hs_frontend, not one")
    return "".join(lines)


def point_deck(vdd, heated, options=""):
    """Operating points of QA at one unit and at p units, trim code 32."""
    rises = ""
    if heated:
        rises = "let rise_1 = v(x1.xqa.t)\nprint rise_1\n"
    rises_p = rises.replace("rise_1", "rise_p")
    sel = f"Vsa sa 0 0\nVsb sb 0 {vdd}"
    return f"""Vdd vdd 0 {vdd}

{blocks.frontend_cells(blocks.trim_ties(blocks.TRIM_MID), sel)}
* start the bias core in its running state
.nodeset v(xb.g)={vdd - 0.35} v(vbn)=0.3
{options}

.control
* one unit
op
let current_1 = abs(@q.x1.xqa.qnpn13g2[ie])
let vbe_1 = v(vbe)
print current_1
print vbe_1
{rises}
* p units
alter vsa dc = {vdd}
alter vsb dc = 0
op
let current_p = abs(@q.x1.xqa.qnpn13g2[ie])
let vbe_p = v(vbe)
print current_p
print vbe_p
{rises_p}.endc
.end
"""


def nodeset(point):
    """A .nodeset of vbe from the unheated point at one unit."""
    return f".nodeset v(vbe)={point['vbe_1']:.6f}"


def check_point(name, figures):
    """Raise unless both points run QA at a unit current near 1:p."""
    for key in POINT_FIGURES:
        if key not in figures:
            raise SelfHeatingError(f"{name}: no figure {key}")
        if not math.isfinite(figures[key]):
            raise SelfHeatingError(f"{name}: {key} is not finite")
    fit.check_current(name, figures["current_1"])
    ratio = figures["current_p"] / figures["current_1"]
    if not fit.RATIO_RANGE[0] < ratio < fit.RATIO_RANGE[1]:
        raise SelfHeatingError(f"{name}: current ratio {ratio:.3f} is outside {fit.RATIO_RANGE}")
    for key in RISE_FIGURES:
        if key in figures and not RISE_RANGE[0] < figures[key] < RISE_RANGE[1]:
            raise SelfHeatingError(f"{name}: junction rise {key} {figures[key]:.4g} K is outside {RISE_RANGE}")


def simulate(environ, folder):
    """QA's operating points as netlisted and with selft=1. Returns both and the attempt that converged."""
    with open(environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    vdd = blocks.header_value(header, "vdd")
    celsius = blocks.header_value(header, "temp")

    # Run the schematic as netlisted
    progress(f"operating points with selft=0 at {vdd} V, {celsius} C")
    plain = blocks.run(folder, "selft0", point_deck(vdd, False), environ, POINT_FIGURES, celsius)
    check_point("selft0", plain)

    # Run a copy with QA heated
    heated_path = os.path.join(folder, "heated_netlist.spice")
    os.makedirs(folder, exist_ok=True)
    with open(heated_path, "w") as handle:
        handle.write(heated_netlist(netlist))
    heated_environ = dict(environ, SIGNOFF_NETLIST=heated_path)
    errors = []
    for tag, options in ATTEMPTS:
        name = f"selft1_{tag}"
        progress(f"operating points with selft=1, attempt {tag}")
        try:
            heated = blocks.run(folder, name, point_deck(vdd, True, options.format(nodeset=nodeset(plain))),
                                heated_environ, POINT_FIGURES + RISE_FIGURES, celsius)
            check_point(name, heated)
        except (blocks.SimulationError, fit.FitError, SelfHeatingError) as error:
            progress(f"{name} failed: {error}")
            errors.append(str(error))
            continue
        return plain, heated, tag, celsius
    raise SelfHeatingError(f"selft=1 did not converge in {len(ATTEMPTS)} attempts, last: {errors[-1]}")


# Shifts

def mu(vbe, delta, alpha):
    """The modulator's ratio alpha dVBE / (VBE + alpha dVBE)."""
    return alpha * delta / (vbe + alpha * delta)


def shift_celsius(plain, heated, alpha, slope):
    """Change of the reading from (vbe, delta) plain to heated, slope A in C per unit mu."""
    return slope * (mu(heated[0], heated[1], alpha) - mu(plain[0], plain[1], alpha))


def model_points(values, celsius):
    """The model's (vbe_1, delta VBE) without and with its own rth."""
    return (steps.operating_point(dict(values, rth=0.0), celsius),
            steps.operating_point(values, celsius))


def figures(plain, heated, values, celsius, slope):
    """Every printed figure, from the two simulated points and the parameter file."""
    alpha = values["c_ptat"] / values["c_vbe"]
    simulated = ((plain["vbe_1"], plain["vbe_p"] - plain["vbe_1"]),
                 (heated["vbe_1"], heated["vbe_p"] - heated["vbe_1"]))
    modelled = model_points(values, celsius)
    sim_shift = simulated[1][1] - simulated[0][1]
    model_shift = modelled[1][1] - modelled[0][1]
    sim_c = shift_celsius(simulated[0], simulated[1], alpha, slope)
    model_c = shift_celsius(modelled[0], modelled[1], alpha, slope)
    kelvin = celsius + steps.KELVIN
    ambient = (kelvin - steps.T_REFERENCE) / 100
    return {
        "vbe_1": simulated[0][0], "delta_vbe": simulated[0][1],
        "vbe_1_selft1": simulated[1][0], "delta_vbe_selft1": simulated[1][1],
        "rise_1_k": heated["rise_1"], "rise_p_k": heated["rise_p"],
        "model_rise_1_k": values["rth"] * (values["power1_c0"] + values["power1_c1"] * ambient),
        "model_rise_p_k": values["rth"] * (values["powerp_c0"] + values["powerp_c1"] * ambient),
        "sim_vbe_shift_uv": 1e6 * (simulated[1][0] - simulated[0][0]),
        "model_vbe_shift_uv": 1e6 * (modelled[1][0] - modelled[0][0]),
        "sim_shift_uv": 1e6 * sim_shift, "model_shift_uv": 1e6 * model_shift,
        "difference_uv": 1e6 * (model_shift - sim_shift),
        "sim_shift_c": sim_c, "model_shift_c": model_c, "difference_c": model_c - sim_c,
        "alpha": alpha, "a_c": slope,
    }


def read_slope(path):
    """The datasheet's A in C per unit mu, from the transfer file."""
    try:
        slope = float(json.loads(Path(path).read_text())["a_c"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SelfHeatingError(f"{path}: no A ({error})") from None
    if not math.isfinite(slope) or slope <= 0:
        raise SelfHeatingError(f"{path}: A is {slope}")
    return slope


# Table of make selfheating

def read_figures(log):
    """Figures printed as 'name = number' by a run. Raises on a garbled one."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SelfHeatingError(f"{log}: unparsed figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise SelfHeatingError(f"{log}: figure is not finite: {line.strip()}")
        found[match.group(1)] = value
    return found


def cell(key, value):
    if key.endswith("_uv"):
        return f"{value:+.1f}"
    if key.endswith("_k"):
        return f"{1e3 * value:.2f}"
    if key.endswith("_c"):
        return f"{value:+.4f}"
    if key == "delta_vbe" or key == "delta_vbe_selft1":
        return f"{1e3 * value:.4f}"
    return f"{value:.6f}"


def collect(runs, rst, corners):
    """Tabulate the runs of make selfheating. Returns the number of runs that failed.

    A run that exited non-zero, left no log or printed no figure stays in
    the table as failed.
    """
    rows, failed = [], 0
    for corner in corners:
        code_file = Path(runs) / f"{corner}.rc"
        log = Path(runs) / corner / "spec" / "selfheating" / corner / "command.log"
        code = code_file.read_text().strip() if code_file.is_file() else "missing"
        reason = None
        if code != "0":
            reason = f"failed, exit code {code}"
        elif not log.is_file():
            reason = "failed, no log"
        else:
            try:
                found = read_figures(log)
            except SelfHeatingError as error:
                found, reason = {}, f"failed, {error}"
            missing = [key for key, _ in TABLE_COLUMNS if key not in found]
            if reason is None and missing:
                reason = f"failed, no figure {missing[0]}"
        if reason:
            failed += 1
            rows.append([corner, reason] + ["-"] * (len(TABLE_COLUMNS) - 1))
        else:
            rows.append([corner] + [cell(key, found[key]) for key, _ in TABLE_COLUMNS])
    lines = [".. Generated by model/selfheating.py collect from the runs of make selfheating, do not edit.",
             "", ".. list-table::", "   :header-rows: 1", "", "   * - corner"]
    lines += [f"     - {title}" for _, title in TABLE_COLUMNS]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    Path(rst).write_text("\n".join(lines) + "\n")
    progress(f"wrote {rst}, {len(rows)} rows, {failed} failed")
    return failed


# Run at one corner

def run_corner(environ, folder, transfer, workers):
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT", "SPICE_USERINIT_DIR")
               if not environ.get(key)]
    if missing:
        raise SelfHeatingError(f"the environment sets no {', '.join(missing)}")
    slope = read_slope(transfer)
    plain, heated, attempt, celsius = simulate(environ, os.path.join(folder, "points"))
    progress(f"selft=1 converged with attempt {attempt}")

    # Fit the model at the corner
    progress(f"model parameters at the corner, {workers} runs at a time")
    params = fit.parameters(environ, os.path.join(folder, "fit"), workers=workers, self_heating=True,
                            measured=False)
    values = evaluate.read_params(params)
    if values["rth"] <= 0:
        raise SelfHeatingError(f"{params}: rth is {values['rth']}, the file holds no self-heating")
    return figures(plain, heated, values, celsius, slope), attempt, params


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-heating of QA, simulated and modelled.")
    parser.add_argument("mode", choices=["run", "collect"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--transfer", default=str(TRANSFER))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--rst", help="table written by collect")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold", "fast_hot"])
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("--dir or SIGNOFF_DIR is needed")
    if args.mode == "collect":
        if not args.rst:
            parser.error("collect needs --rst")
        return 1 if collect(args.dir, args.rst, args.corners) else 0
    try:
        found, attempt, params = run_corner(os.environ, args.dir, args.transfer, args.workers)
    except (SelfHeatingError, fit.FitError, blocks.SimulationError, evaluate.ModelError, OSError,
            KeyError, ValueError) as error:
        print(f"selfheating: {error}", file=sys.stderr)
        return 1
    print(f"parameter file {params}, selft=1 attempt {attempt}")
    for key, value in found.items():
        print(f"{key} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
