#!/usr/bin/env python3
# Datasheet plots from one sign-off run

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
SWEEP_TAGS = {"m40": -40, "0": 0, "40": 40, "85": 85, "125": 125}
SWEEP_CYCLES = 60
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
CONFIGURATIONS = ("ph2 transfer", "ph1 hold", "reset")
SUPPLY_FIRST_CYCLE = 9
SUPPLY_CYCLES = 3
FIRST_EDGE = 2e-6
PERIOD = 1e-6


class PlotError(Exception):
    pass


def figures(path):
    """name = number lines of a bench log."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def error_plot(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    # Each table holds the sweep at the trim code with the worst error
    for corner in CORNERS:
        for axis, name, column in zip(axes, ("judge_table.csv", "judge_coarse.csv"),
                                      ("fine_error_c", "coarse_error_c")):
            table = run / "spec" / "model" / corner / "judge" / name
            if not table.is_file():
                raise PlotError(f"{table}: no such file")
            with table.open() as handle:
                rows = list(csv.DictReader(handle))
            temperature = [float(row["temperature_c"]) for row in rows]
            axis.plot(temperature, [float(row[column]) for row in rows],
                      marker="." if column == "fine_error_c" else None, label=corner)
    for axis, title, limit in zip(axes, ("fine, 4096 cycles", "coarse, 512 cycles"), (2.5, 5.0)):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.axhline(-limit, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(title)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error after trim (C)")
    axes[0].legend()
    save(figure, out / "datasheet_error.png")


def density_plot(run, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    # mod_sweep runs at the typical corner only
    for corner in ("tt",):
        found = figures(run / "spec" / "mod_sweep" / corner / "command.log")
        temperature = list(SWEEP_TAGS.values())
        try:
            counted = [found[f"count_{tag}"] / SWEEP_CYCLES for tag in SWEEP_TAGS]
            ideal = [found[f"mu_{tag}"] for tag in SWEEP_TAGS]
        except KeyError as error:
            raise PlotError(f"mod_sweep at {corner}: no figure {error}") from None
        line, = axis.plot(temperature, ideal, label=f"{corner}, from VBE and dVBE")
        axis.plot(temperature, counted, "o", color=line.get_color(), label=f"{corner}, count / 60")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("mu")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "datasheet_mu.png")


def loop_plot(run, out):
    path = run / "spec" / "ota_loop" / "tt" / "ota_loop_gain.txt"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 12:
        raise PlotError(f"{path}: {data.shape[1]} columns, 12 expected")
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    for index, name in enumerate(CONFIGURATIONS):
        frequency = data[:, 4 * index]
        gain.semilogx(frequency, data[:, 4 * index + 1], label=name)
        # Wrap the phase into -180 to 180 degrees for reading the margin
        wrapped = (data[:, 4 * index + 3] + 180.0) % 360.0 - 180.0
        phase.semilogx(frequency, wrapped, label=name)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase + 180 (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    gain.legend(fontsize=7)
    save(figure, out / "datasheet_ota_loop.png")


def supply_plot(run, out):
    path = run / "spec" / "supply" / "tt" / "supply.txt"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if "i(vdd)" not in header:
        raise PlotError(f"{path}: no column i(vdd)")
    time, current = data[:, 0], -data[:, header.index("i(vdd)")]
    start = FIRST_EDGE + SUPPLY_FIRST_CYCLE * PERIOD
    stop = start + SUPPLY_CYCLES * PERIOD
    inside = (time >= start) & (time <= stop)
    found = figures(run / "spec" / "supply" / "tt" / "command.log")
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot((time[inside] - start) * 1e6, current[inside] * 1e6, linewidth=0.8)
    if "idd_ua" in found:
        axis.axhline(found["idd_ua"], color="black", linestyle="--", linewidth=0.8,
                     label=f"mean over 20 cycles, {found['idd_ua']:.1f} uA")
        axis.legend(fontsize=7)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("supply current (uA)")
    axis.set_ylim(0, 3 * max(found.get("idd_ua", 40.0), 1.0))
    axis.grid(alpha=0.3)
    save(figure, out / "datasheet_supply.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from one sign-off run.")
    parser.add_argument("--run", default="build/signoff/hatsense",
                        help="folder of a signoff run of signoff/hatsense.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    try:
        for plot in (error_plot, density_plot, loop_plot, supply_plot):
            plot(run, out)
    except (PlotError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
