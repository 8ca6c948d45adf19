#!/usr/bin/env python3
# hs_decim bench in Icarus

import os
import re
import subprocess
import sys
from pathlib import Path

# Parameter file of the model, from the project's root
PARAMS = "model/typical_params.txt"
SEED = 1

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/hs_decim.sv", "rtl/hs_decim_tb.sv", "model/hatsense_model.sv"]
FIGURES = ("failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"^\s*(failures|unknown_outputs)\s*=(.*)$")


class BenchError(Exception):
    pass


def parse_figures(text):
    """Read the bench's two figure lines, each exactly once, as counts."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"garbled figure line: {line.strip()}")
        if name in figures:
            raise BenchError(f"figure {name} printed twice")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("no figure line for " + ", ".join(missing))
    return figures


def run(command, log_path):
    print("logic_bench: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    return result


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    params = ROOT / PARAMS
    if not params.is_file():
        print(f"logic_bench: no parameter file {PARAMS}")
        return 1

    # Compile the design, the testbench and the model
    program = out / "logic_bench.vvp"
    result = run(["iverilog", "-g2012", "-o", str(program)] + SOURCES, out / "compile.log")
    if result.returncode != 0:
        print(result.stdout + result.stderr, end="")
        print("logic_bench: compile failed")
        return 1

    # Run the bench
    result = run(["vvp", "-n", str(program), f"+params={params}", f"+seed={SEED}"], out / "run.log")
    for line in (result.stdout + result.stderr).splitlines():
        if not FIGURE_LINE.match(line):
            print(line)
    if result.returncode != 0:
        print(f"logic_bench: vvp exited with {result.returncode}")
        return 1

    # Print the figures
    try:
        figures = parse_figures(result.stdout)
    except BenchError as error:
        print(f"logic_bench: {error}")
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
