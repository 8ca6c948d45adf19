#!/usr/bin/env python3
"""Crossing figures table."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ECHO_LINE = re.compile(r"(?im)^\s*echo\s+[\"']?\s*([A-Za-z_]\w*)\s*=")
MET_STATUS = re.compile(r"^met\b")


class CollectError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CollectError(f"cannot read {path}: {error}") from error


def read_config(config_path):
    config = read_toml(config_path)
    corners = config.get("corner", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not corners or not benches:
        raise CollectError(f"{config_path} has no corners or no benches")
    rows = []
    for row in config.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench not in benches or not figure:
            raise CollectError(f"{config_path}: row {row.get('name')} names no bench of the file")
        rows.append(dict(row, bench=bench))
    return corners, benches, rows


def pairs(config_path):
    corners, benches, _ = read_config(config_path)
    return [(bench, corner["name"]) for bench in benches for corner in corners]


def split_table_line(line):
    """Cells of one markdown table line, with escaped bars restored."""
    text = line.strip()
    if not text.startswith("|") or not text.endswith("|") or text.endswith("\\|"):
        return None
    cells = re.split(r"(?<!\\)\|", text[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def parse_table(text, rows, where):
    """Return {row name: {column: text}} from signoff's spec/table.md."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or split_table_line(lines[0]) != TABLE_HEADER \
            or not re.fullmatch(r"(\|---)+\|", lines[1].strip()):
        raise CollectError(f"{where}: table.md has no header of signoff's spec table")

    # Signoff names a row by its about text where it has one
    names = {row.get("about") or row["name"]: row["name"] for row in rows}
    found = {}
    for line in lines[2:]:
        cells = split_table_line(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise CollectError(f"{where}: garbled table line '{line}'")
        entry = dict(zip(TABLE_HEADER, cells))
        name = names.get(entry["Row"])
        if name is None or name in found or not entry["Status"]:
            raise CollectError(f"{where}: table line of no row or twice: '{line}'")
        found[name] = entry
    return found


def echoed_names(deck):
    """Names that the deck echoes as 'name = value'."""
    return set(ECHO_LINE.findall(deck))


def parse_figures(text, names, where):
    """Return {name: [value text]} from the 'name = value' lines of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if math.isnan(number):
            raise CollectError(f"{where}: garbled figure '{line.strip()}'")
        if value not in figures.setdefault(name, []):
            figures[name].append(value)
    return figures


def read_run(runs, bench, corner, rows):
    """Read one run folder as signoff and ngspice left it."""
    where = f"{bench} at {corner}"
    base = runs / f"{bench}.{corner}"
    run = {"exit": None, "message": "", "table": None, "figures": {}, "problems": []}

    # read the exit code and signoff's first line
    rc_path = runs / f"{bench}.{corner}.rc"
    if not rc_path.is_file():
        run["problems"].append("not run, no exit code")
        return run
    code = rc_path.read_text().strip()
    if not re.fullmatch(r"-?\d+", code):
        raise CollectError(f"{where}: garbled exit code '{code}'")
    run["exit"] = int(code)
    out_path = runs / f"{bench}.{corner}.out"
    if out_path.is_file():
        first = next((line for line in out_path.read_text(errors="replace").splitlines()
                      if line.strip()), "")
        run["message"] = first.removeprefix(f"{bench} {corner}:").strip()
    if run["exit"] != 0:
        run["problems"].append(f"exit {run['exit']}")

    # read signoff's table of rows
    table_path = base / "spec" / "table.md"
    if table_path.is_file():
        run["table"] = parse_table(table_path.read_text(errors="replace"), rows, where)
        for row in rows:
            entry = run["table"].get(row["name"])
            if entry is None:
                run["problems"].append(f"row {row['name']} not in the table")
            elif not MET_STATUS.match(entry["Status"]):
                run["problems"].append(f"row {row['name']} {entry['Status']}")
    else:
        run["problems"].append("no spec/table.md")

    # read the echoed figures from the ngspice log, not the measures that ngspice prints
    logs = sorted((base / "spec" / bench).glob("*/run.log"))
    if len(logs) > 1:
        raise CollectError(f"{where}: {len(logs)} ngspice logs")
    if logs and (logs[0].parent / "run.sp").is_file():
        names = echoed_names((logs[0].parent / "run.sp").read_text(errors="replace"))
        run["figures"] = parse_figures(logs[0].read_text(errors="replace"), names, where)
    if not run["figures"]:
        run["problems"].append("no figures in the ngspice log")
    return run


def collect(runs, config_path):
    corners, benches, rows = read_config(config_path)
    results = {}
    for bench in benches:
        for corner in corners:
            name = corner["name"]
            print(f"collect: {bench} at {name}", flush=True)
            mine = [row for row in rows if row["bench"] == bench]
            results[bench, name] = read_run(Path(runs), bench, name, mine)
    return corners, benches, rows, results


def list_table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text.extend(f"     - {entry}" if entry else "     -" for entry in line[1:])
    return "\n".join(text) + "\n"


def literal(text):
    return f"``{text}``" if text else ""


def write_rst(path, corners, benches, rows, results):
    names = [corner["name"] for corner in corners]
    parts = [".. Generated by crossings/collect.py from the runs of make crossings.", ""]

    # list the corners
    lines = [[corner["name"], corner.get("process", "tt"), f"{corner['vdd']:g}",
              f"{corner['temp']:g}", corner.get("res", "typical"), corner.get("cap", "typical"),
              corner.get("hbt", "typical")] for corner in corners]
    parts.append(list_table("Crossing corners", ["Corner", "MOS", "VDD (V)", "T (C)", "res",
                                                  "cap", "hbt"], lines))

    # list every row at every corner as signoff wrote it
    lines = []
    for row in rows:
        for corner in names:
            table = results[row["bench"], corner]["table"]
            entry = (table or {}).get(row["name"])
            if entry is None:
                status = "no table" if table is None else "not in the table"
                lines.append([row["name"], corner, "", row.get("unit", ""), "", status])
            else:
                lines.append([row["name"], corner, entry["Worst"], entry["Unit"],
                              entry["Limit"], entry["Status"]])
    parts.append(list_table("Rows at the crossings, as signoff judged them",
                            ["Row", "Corner", "Value", "Unit", "Limit", "Status"], lines))

    # list every run with its exit code, and signoff's message where a run gave no figures
    lines = []
    for bench in benches:
        for corner in names:
            run = results[bench, corner]
            exit_text = "not run" if run["exit"] is None else str(run["exit"])
            message = "" if run["figures"] else literal(run["message"])
            lines.append([bench, corner, exit_text, ", ".join(run["problems"]), message])
    parts.append(list_table("Runs", ["Bench", "Corner", "Exit", "Failed because", "Message"], lines))

    # list every printed figure, bench by bench
    for bench in benches:
        figures = list(dict.fromkeys(figure for corner in names
                                     for figure in results[bench, corner]["figures"]))
        lines = [[figure] + [", ".join(results[bench, corner]["figures"].get(figure, [])) or "-"
                             for corner in names] for figure in figures]
        if lines:
            parts.append(list_table(f"Figures printed by {bench}", ["Figure"] + names, lines))
    Path(path).write_text("\n".join(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--list", action="store_true", help="print each bench and corner to run")
    parser.add_argument("--runs", type=Path)
    parser.add_argument("--rst")
    args = parser.parse_args(argv)

    # list the runs for make
    if args.list:
        try:
            for bench, corner in pairs(args.config):
                print(bench, corner)
        except CollectError as error:
            print(f"collect: {error}", file=sys.stderr)
            return 2
        return 0
    if args.runs is None:
        parser.error("--runs is needed unless --list is given")

    try:
        corners, benches, rows, results = collect(args.runs, args.config)
    except CollectError as error:
        print(f"collect: {error}", file=sys.stderr)
        return 2

    # print each row and each failed run
    for row in rows:
        for corner in corners:
            entry = (results[row["bench"], corner["name"]]["table"] or {}).get(row["name"])
            text = f"{entry['Worst'] or '-'} {entry['Unit']}, {entry['Status']}" if entry else "no figure"
            print(f"{row['name']:28s} {corner['name']:16s} {text}")
    failed = 0
    for (bench, corner), run in results.items():
        if run["problems"]:
            failed += 1
            message = "" if run["figures"] or not run["message"] else f" | {run['message']}"
            print(f"collect: {bench} at {corner} failed: " + ", ".join(run["problems"]) + message)
    if args.rst:
        write_rst(args.rst, corners, benches, rows, results)
        print(f"collect: wrote {args.rst}")
    print(f"collect: {failed} of {len(results)} runs failed or missed a row")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
