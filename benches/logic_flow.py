#!/usr/bin/env python3
# hs_decim through the stock flow, timed and checked

import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "hs_decim"
PLATFORM = "ihp-sg13g2"
VDD = 1.2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
DERATE_LINE = re.compile(r"^set_timing_derate\s+(.*?)\s+([0-9.]+)\s*(.*)$")


class FlowError(Exception):
    pass


def run(command, log_path, env=None, cwd=ROOT):
    print("logic_flow: " + " ".join(str(part) for part in command), flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run([str(part) for part in command], cwd=cwd, env=env,
                                stdout=log, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = Path(log_path).read_text().splitlines()[-20:]
        print("\n".join(tail))
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}")


def read_figure(text, name):
    """Value of the last 'report NAME VALUE' line of an openroad log."""
    values = re.findall(rf"^report {name} (\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise FlowError(f"no {name} in the report")
    try:
        value = float(values[-1])
    except ValueError:
        raise FlowError(f"garbled {name}: {values[-1]}")
    if not math.isfinite(value):
        raise FlowError(f"{name} is {values[-1]}, no path was timed")
    return value


def read_derate(sdc_text):
    """Smallest derate in percent over early and late, cell and net delays."""
    found = {}
    for line in sdc_text.splitlines():
        match = DERATE_LINE.match(line.strip())
        if not match:
            continue
        options, value, objects = match.group(1).split(), float(match.group(2)), match.group(3)
        if objects:
            continue
        kinds = [kind for kind in ("cell_delay", "net_delay") if "-" + kind in options]
        sides = [side for side in ("early", "late") if "-" + side in options]
        for side in sides or ["early", "late"]:
            for kind in kinds or ["cell_delay", "net_delay"]:
                pct = (1.0 - value if side == "early" else value - 1.0) * 100.0
                found[(side, kind)] = min(pct, found.get((side, kind), pct))
    needed = [(side, kind) for side in ("early", "late") for kind in ("cell_delay", "net_delay")]
    missing = [f"{side} {kind}" for side, kind in needed if (side, kind) not in found]
    if missing:
        raise FlowError("no derate for " + ", ".join(missing))
    return min(found.values())


def read_router_violations(log_text):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("no violation count in the detailed router's log")
    return int(counts[-1])


def read_drc_database(path):
    """Violations in a KLayout report database, by rule."""
    root = ElementTree.parse(path).getroot()
    by_rule = {}
    for item in root.iter("item"):
        rule = (item.findtext("category") or "?").strip("'")
        by_rule[rule] = by_rule.get(rule, 0) + 1
    return by_rule


def read_total_power(text):
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise FlowError("no total in the power report")
    return float(match.group(1))


def main():
    started = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_flow")).resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    out.mkdir(parents=True, exist_ok=True)
    platform_dir = Path(flow_home) / "platforms" / PLATFORM
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Run the flow to the final layout
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={work}"], out / "flow.log")
    for name in ("6_final.odb", "6_final.gds", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    flow_minutes = (time.monotonic() - started) / 60
    print(f"logic_flow: flow finished in {flow_minutes:.1f} min", flush=True)

    # Time the routed layout, one corner a session
    figures = {}
    for corner, liberty in CORNERS.items():
        env = dict(os.environ,
                   REPORT_ODB=str(results / "6_final.odb"),
                   REPORT_LIBERTY=str(platform_dir / "lib" / liberty),
                   REPORT_SDC=str(results / "6_final.sdc"),
                   REPORT_SPEF=str(results / "6_final.spef"),
                   REPORT_READBACK=str(out / f"readback_{corner}.sdc"))
        log = out / f"report_{corner}.log"
        run(["openroad", "-no_init", "-exit", ROOT / "flow" / "report.tcl"], log, env=env)
        text = log.read_text()
        figures[corner] = {
            "setup": read_figure(text, "setup_slack_ns"),
            "hold": read_figure(text, "hold_slack_ns"),
            "cells": int(read_figure(text, "cells")),
            "derate": read_derate((out / f"readback_{corner}.sdc").read_text()),
            "power": read_total_power(text),
        }
        print(f"logic_flow: {corner}: setup slack {figures[corner]['setup']:.3f} ns, "
              f"hold slack {figures[corner]['hold']:.3f} ns", flush=True)

    # Write the power estimate at the typical corner
    typical = figures["typical"]
    current_ua = typical["power"] / VDD * 1e6
    power_text = (f"hs_decim power estimate from the routed layout, typical Liberty (1.2 V, 25 C),\n"
                  f"OpenSTA's default switching activity, extracted parasitics of the flow\n"
                  f"total power {typical['power']:.3e} W\n"
                  f"current {current_ua:.2f} uA at {VDD} V\n")
    (out / "power.txt").write_text(power_text)
    print(f"logic_flow: power estimate {typical['power'] * 1e6:.2f} uW, {current_ua:.2f} uA at {VDD} V "
          f"(typical Liberty, default activity)", flush=True)
    print(f"logic_flow: {typical['cells']} cells besides fill", flush=True)

    # Count the detailed router's violations
    router = read_router_violations((logs / "5_2_route.log").read_text())
    print(f"logic_flow: detailed router left {router} violations", flush=True)

    # Run the kit's DRC deck on the final GDS. Its global density rules judge a
    # whole chip after fill, so they run apart and are printed apart.
    deck = {}
    for part, switch in (("rules", "--no_density"), ("density", "--density_only")):
        folder = out / f"drc_{part}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir()
        command = ["python3", Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py",
                   f"--path={results / '6_final.gds'}", f"--run_dir={folder}", f"--topcell={DESIGN}",
                   "--mp=1", switch]
        print("logic_flow: " + " ".join(str(word) for word in command), flush=True)
        with open(folder / "run.log", "w") as log:
            subprocess.run([str(word) for word in command], cwd=ROOT, stdout=log,
                           stderr=subprocess.STDOUT, text=True)
        databases = sorted(folder.glob("*.lyrdb"))
        if not databases or "Total DRC Run time" not in (folder / "run.log").read_text():
            raise FlowError(f"the kit's DRC did not finish, see {folder / 'run.log'}")
        deck[part] = {}
        for database in databases:
            for rule, count in read_drc_database(database).items():
                deck[part][rule] = deck[part].get(rule, 0) + count
        listed = ", ".join(f"{rule} {count}" for rule, count in sorted(deck[part].items())) or "none"
        print(f"logic_flow: kit's DRC deck, {part}: {sum(deck[part].values())} violations ({listed})",
              flush=True)

    # Print the figures
    setup = min(figures["slow"]["setup"], figures["fast"]["setup"])
    hold = min(figures["slow"]["hold"], figures["fast"]["hold"])
    derate = min(figures["slow"]["derate"], figures["fast"]["derate"])
    print(f"logic_flow: run took {(time.monotonic() - started) / 60:.1f} min")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"derate_pct = {derate:.2f}")
    print(f"route_violations = {router + sum(deck['rules'].values())}")
    print(f"density_violations = {sum(deck['density'].values())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"logic_flow: {error}")
        sys.exit(1)
