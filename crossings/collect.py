#!/usr/bin/env python3
"""Crossing figures table."""

import argparse
import math
import sys
import tomllib
from pathlib import Path


class CollectError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CollectError(f"cannot read {path}: {error}") from error


def parse_output(text, bench, corner):
    """Return {figure: [values]} from the figure line of one signoff sim run."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        return None
    if len(lines) > 1:
        raise CollectError(f"{bench} at {corner}: {len(lines)} figure lines")
    figures = {}
    for item in lines[0][len(prefix):].split(","):
        item = item.strip()
        if not item:
            continue
        # A figure printed more than once shows as least..greatest
        name, equals, value = item.partition("=")
        try:
            numbers = [float(part) for part in value.split("..")]
        except ValueError:
            numbers = []
        if not equals or not name.strip() or not 1 <= len(numbers) <= 2 \
                or any(math.isnan(number) for number in numbers):
            raise CollectError(f"{bench} at {corner}: garbled figure '{item}'")
        figures.setdefault(name.strip(), []).extend(numbers)
    if not figures:
        raise CollectError(f"{bench} at {corner}: empty figure line")
    return figures


def worst(values, row):
    """Pick the value that is worst against the row's bound."""
    if "max" in row:
        return max(values)
    return min(values)


def judge(value, row):
    """True where the value meets every bound of the row."""
    if "max" in row and value > row["max"]:
        return False
    if "min" in row and value < row["min"]:
        return False
    return True


def row_applies(row, corner):
    """Say why a row does not hold at a nominal run of this corner, or None."""
    if "samples" in row:
        statistic = row.get("statistic", "every sample")
        return f"the row is the {statistic} of {row['samples']} mismatch samples, not judged at nominal"
    if "corners" in row and corner["name"] not in row["corners"]:
        return "row held at " + ", ".join(row["corners"]) + " only"
    at = row.get("at", {})
    for key in ("vdd", "temp"):
        if key in at:
            allowed = at[key] if isinstance(at[key], list) else [at[key]]
            if not any(math.isclose(corner[key], value) for value in allowed):
                return f"row held at {key} " + ", ".join(str(value) for value in allowed)
    return None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    return text


def load_rows(paths, benches):
    rows = []
    for path in paths:
        for row in read_toml(path).get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if bench in benches:
                rows.append(dict(row, bench=bench, short=figure))
    return rows


def read_config(config_path):
    config = read_toml(config_path)
    corners = config.get("corner", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not corners or not benches:
        raise CollectError(f"{config_path} has no corners or no benches")
    return corners, benches


def pairs(config_path):
    corners, benches = read_config(config_path)
    return [(bench, corner["name"]) for bench in benches for corner in corners]


def collect(runs, config_path, limit_paths):
    corners, benches = read_config(config_path)
    rows = load_rows(limit_paths, benches)

    # read every run
    results = {}
    for bench in benches:
        for corner in corners:
            name = corner["name"]
            out_path = runs / f"{bench}.{name}.out"
            rc_path = runs / f"{bench}.{name}.rc"
            print(f"collect: {bench} at {name}", flush=True)
            if not out_path.is_file() or not rc_path.is_file():
                results[bench, name] = {"status": "not run", "figures": {}}
                continue
            text = out_path.read_text(errors="replace")
            code = rc_path.read_text().strip()
            message = [line for line in text.splitlines() if line.strip()][:2]

            # A run that exits non-zero prints its stop message on the figure line
            if code != "0":
                results[bench, name] = {"status": "stopped", "figures": {},
                                        "exit": code, "message": message}
                continue
            figures = parse_output(text, bench, name)
            if figures is None:
                raise CollectError(f"{bench} at {name}: exit 0 but no figure line")
            results[bench, name] = {"status": "ran", "figures": figures,
                                    "exit": code, "message": message}

    # judge each row at each corner
    verdicts = []
    for row in rows:
        for corner in corners:
            result = results[row["bench"], corner["name"]]
            reason = row_applies(row, corner)
            values = result["figures"].get(row["short"])
            if reason:
                verdict = "no row"
            elif result["status"] != "ran":
                verdict = result["status"]
            elif values is None:
                verdict = "no figure"
            elif all(judge(value, row) for value in values):
                verdict = "met"
            else:
                verdict = "stretch missed" if row.get("stretch") else "missed"
            verdicts.append({"row": row, "corner": corner["name"], "verdict": verdict,
                             "value": worst(values, row) if values else None,
                             "reason": reason})
    return corners, benches, rows, results, verdicts


def format_value(value):
    return "-" if value is None else f"{value:.4g}"


def cell_text(verdict):
    if verdict["verdict"] in ("met", "no row"):
        return format_value(verdict["value"])
    if verdict["verdict"] in ("missed", "stretch missed"):
        return f"{format_value(verdict['value'])} ({verdict['verdict']})"
    return verdict["verdict"]


def list_table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text.extend(f"     - {entry}" for entry in line[1:])
    return "\n".join(text) + "\n"


def write_rst(path, corners, benches, rows, results, verdicts):
    names = [corner["name"] for corner in corners]
    parts = [".. Generated by crossings/collect.py from the runs of make crossings.", ""]

    # list the corners
    lines = [[corner["name"], corner.get("process", "tt"), f"{corner['vdd']:g}",
              f"{corner['temp']:g}", corner.get("res", "typical"), corner.get("cap", "typical"),
              corner.get("hbt", "typical")] for corner in corners]
    parts.append(list_table("Crossing corners", ["Corner", "MOS", "VDD (V)", "T (C)", "res",
                                                  "cap", "hbt"], lines))

    # list rows against their limits
    lines = []
    for row in rows:
        mine = [v for v in verdicts if v["row"] is row]
        reason = next((v["reason"] for v in mine if v["reason"]), None)
        limit = limit_text(row) + (f", {reason}" if reason else "")
        lines.append([f"{row['name']} ({row['figure']}, {row.get('unit', '')})", limit]
                     + [cell_text(v) for v in mine])
    parts.append(list_table("Rows at the crossings", ["Row", "Limit"] + names, lines))

    # list every printed figure, bench by bench
    for bench in benches:
        figures = []
        for corner in names:
            for figure in results[bench, corner]["figures"]:
                if figure not in figures:
                    figures.append(figure)
        lines = []
        for figure in figures:
            line = [figure]
            for corner in names:
                values = results[bench, corner]["figures"].get(figure)
                line.append(", ".join(f"{value:.5g}" for value in values) if values else "-")
            lines.append(line)
        status = [results[bench, corner]["status"] for corner in names]
        lines.append(["run"] + status)
        parts.append(list_table(f"All figures of {bench}", ["Figure"] + names, lines))

    # list the runs that stopped
    stopped = [(key, result) for key, result in results.items() if result["status"] != "ran"]
    if stopped:
        parts.append("Runs that gave no figures:\n")
        for (bench, corner), result in stopped:
            message = result.get("message", [""])[0].split(":", 1)[-1].strip()
            parts.append(f"- {bench} at {corner}, {result['status']}: ``{message}``")
        parts.append("")
    Path(path).write_text("\n".join(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--list", action="store_true", help="print each bench and corner to run")
    parser.add_argument("--runs", type=Path)
    parser.add_argument("--limits", nargs="+")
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
    if args.runs is None or not args.limits:
        parser.error("--runs and --limits are needed unless --list is given")

    try:
        corners, benches, rows, results, verdicts = collect(args.runs, args.config, args.limits)
    except CollectError as error:
        print(f"collect: {error}", file=sys.stderr)
        return 2

    # print the rows and every run that gave no figures
    failed = 0
    for verdict in verdicts:
        row = verdict["row"]
        note = f", no row at nominal: {verdict['reason']}" if verdict["reason"] else ""
        print(f"{row['name']:28s} {verdict['corner']:16s} {cell_text(verdict):24s} "
              f"{limit_text(row)}{note}")
        if verdict["verdict"] in ("missed", "stopped", "not run", "no figure"):
            failed += 1
    silent = 0
    for (bench, corner), result in results.items():
        if result["status"] != "ran":
            silent += 1
            print(f"collect: {bench} at {corner} {result['status']}, exit {result.get('exit', '-')}: "
                  + " | ".join(result.get("message", [])))
    if args.rst:
        write_rst(args.rst, corners, benches, rows, results, verdicts)
        print(f"collect: wrote {args.rst}")
    print(f"collect: {failed} row checks missed or gave no figure, {silent} runs gave no figures")
    return 1 if failed or silent else 0


if __name__ == "__main__":
    sys.exit(main())
