#!/usr/bin/env python3
# hatsense supply sensitivity of the reading, bias and front end

import os
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import blocks  # noqa: E402
import evaluate  # noqa: E402
import fit  # noqa: E402

SUPPLIES = (1.08, 1.2, 1.32)
TRANSFER = os.path.join(ROOT, "model", "transfer.json")
MACRO = os.path.join(ROOT, "spice", "hatsense.spice")
REQUIRED = ("current_p", "current_1", "vbe_p", "vbe_1", "vbe_p_early", "vbe_1_early")
WORKERS = 2


class BenchError(Exception):
    pass


def progress(text):
    print(f"supply_sensitivity: {text}", file=sys.stderr, flush=True)


def supply_name(vdd):
    """Run and figure suffix of a supply, 1v08 for 1.08 V."""
    return f"{vdd:.2f}".replace(".", "v")


def reading(vbe_one, vbe_high, alpha, transfer):
    """T = A*mu + B in C, from VBE at one unit and at p units in V."""
    delta = vbe_high - vbe_one
    if not 0 < delta < vbe_one:
        raise BenchError(f"delta-VBE {delta * 1e3:.3f} mV against VBE {vbe_one * 1e3:.3f} mV "
                         "is not a running front end")
    mu = alpha * delta / (vbe_one + alpha * delta)
    return transfer["a_c"] * mu + transfer["b_c"]


def slope(readings):
    """|T(highest supply) - T(lowest supply)| over the supply span, C/V."""
    if len(readings) < 2:
        raise BenchError(f"{len(readings)} supplies, at least two are needed")
    low, high = min(readings), max(readings)
    return abs(readings[high] - readings[low]) / (high - low)


def supply_point(name, figures):
    """VBE at one and p units and the unit current of one run's figures, checked."""
    missing = [key for key in REQUIRED if key not in figures]
    if missing:
        raise BenchError(f"{name}: no figure {missing[0]}")
    try:
        fit.check_current(name, figures["current_1"])
        fit.check_settled(f"{name} at one unit", figures["vbe_1"], figures["vbe_1_early"])
        fit.check_settled(f"{name} at p units", figures["vbe_p"], figures["vbe_p_early"])
    except fit.FitError as error:
        raise BenchError(str(error)) from None
    ratio = figures["current_p"] / figures["current_1"]
    if not fit.RATIO_RANGE[0] < ratio < fit.RATIO_RANGE[1]:
        raise BenchError(f"{name}: p units carry {ratio:.3f} times one unit")
    return figures["vbe_1"], figures["vbe_p"], figures["current_1"]


def supply_deck(vdd, load):
    """The model fit's front-end deck with its supply fixed at vdd."""
    body = blocks.temperature_deck(load)
    if "{vdd}" not in body:
        raise BenchError("the front-end deck no longer takes its supply from {vdd}")
    return body.replace("{vdd}", f"{vdd}")


def main():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT",
                               "SPICE_USERINIT_DIR") if not os.environ.get(key)]
    if missing:
        raise BenchError(f"the environment sets no {', '.join(missing)}")
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    with open(MACRO) as handle:
        macro = handle.read()
    celsius = blocks.header_value(header, "temp")
    transfer = evaluate.load_transfer(TRANSFER)

    # Read alpha and the load on vbe from the netlist
    coefficients = blocks.cmim_coefficients(header)
    capacitors = blocks.scnet_capacitors(netlist, coefficients)
    alpha = capacitors["c_ptat"] / capacitors["c_vbe"]
    at_corner = blocks.scnet_capacitors(netlist, coefficients, celsius)
    load = at_corner["c_ptat"] + at_corner["c_vbe"] + blocks.wire_load(macro, "vbe")
    progress(f"{celsius} C, alpha {alpha:.4f}, vbe load {load * 1e15:.1f} fF")

    # Run the front end at each supply
    def one(vdd):
        name = f"frontend_{supply_name(vdd)}"
        figures = blocks.run(folder, name, supply_deck(vdd, load), os.environ, REQUIRED, celsius)
        progress(f"{name} done")
        return vdd, supply_point(name, figures)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        points = dict(pool.map(one, SUPPLIES))

    # Convert and report
    readings = {}
    for vdd, (vbe_one, vbe_high, current) in points.items():
        suffix = supply_name(vdd)
        readings[vdd] = reading(vbe_one, vbe_high, alpha, transfer)
        print(f"vbe_mv_{suffix} = {vbe_one * 1e3:.3f}")
        print(f"dvbe_mv_{suffix} = {(vbe_high - vbe_one) * 1e3:.4f}")
        print(f"unit_na_{suffix} = {current * 1e9:.2f}")
        print(f"reading_c_{suffix} = {readings[vdd]:.4f}")
    currents = [points[vdd][2] for vdd in SUPPLIES]
    print(f"unit_change_pct = {100 * abs(currents[-1] - currents[0]) / currents[1]:.3f}")
    print(f"reading_slope_c_per_v = {slope(readings):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, blocks.SimulationError, evaluate.ModelError, OSError, KeyError,
            ValueError) as error:
        print(f"supply_sensitivity: {error}", file=sys.stderr)
        sys.exit(1)
