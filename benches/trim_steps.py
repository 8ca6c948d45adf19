#!/usr/bin/env python3
# hatsense trim steps of hs_frontend

import os
import re
import subprocess
import sys

import numpy as np

CODES = 64
MIDDLE = 32
STEP = 1.025

FIGURE = re.compile(r"^\s*current_(\d\d)\s*=\s*(\S+)\s*$")
FAILURES = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|aborted|no such vector"
                      r"|transient op|singular matrix|source stepping failed|iteration limit"
                      r"|cannot|not found|syntax", re.I)

# Plausible unit current over the trim range, to catch a bias core that did not start
CURRENT_RANGE = (0.1e-6, 10e-6)


class TrimError(Exception):
    pass


def bits(code):
    """Bits t5..t0 of a trim code."""
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def deck(header, netlist, vdd):
    """Bias and front end with QA at one unit, one operating point a code."""
    sources = "\n".join(f"Vt{5 - index} s{5 - index} 0 0\n"
                        f"XRT{5 - index} s{5 - index} t{5 - index} 0 rppd w=0.5e-6 l=20e-6 m=1 b=0"
                        for index in range(6))
    steps = []
    for code in range(CODES):
        alters = "\n".join(f"alter vt{5 - index} dc = {vdd if bit else 0}"
                           for index, bit in enumerate(bits(code)))
        steps.append(f"{alters}\nop\nlet current_{code:02d} = abs(@q.x1.xqa.qnpn13g2[ie])\n"
                     f"print current_{code:02d}\ndestroy all\n")
    return f"""* hatsense trim steps
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}

* bias and front end, the centre unit in QA
XB vdd 0 vg vq vbp vbn hs_bias
X1 vdd 0 vbn t5 t4 t3 t2 t1 t0 sel_a sel_b vbe hs_frontend
XRSA 0 sel_a 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
XRSB vdd sel_b 0 rppd w=0.5e-6 l=20e-6 m=1 b=0

* trim bits from sources that each step sets
{sources}

* guide the operating point to the running state of the bias core
.nodeset v(xb.g)={{vdd-0.35}} v(vbn)=0.3

.option method=gear reltol=1e-4
.control
{''.join(steps)}.endc
.end
"""


def check_messages(text):
    """Raises on the first line of a log that shows a failure."""
    reasons = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if reasons:
        raise TrimError(reasons[0])


def read_currents(text):
    """Unit current at each code from a run's output. Raises on any sign of failure."""
    check_messages(text)
    currents = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                currents[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise TrimError(f"unparsed current: {line.strip()}") from None
    missing = [code for code in range(CODES) if code not in currents]
    if missing:
        raise TrimError(f"no current at code {missing[0]}")
    return np.array([currents[code] for code in range(CODES)])


def figures(currents):
    """Largest and smallest step and the largest deviation from the law, in percent."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise TrimError(f"need {CODES} finite currents")
    low, high = CURRENT_RANGE
    if np.any(currents < low) or np.any(currents > high):
        raise TrimError(f"a unit current is outside {low:g} to {high:g} A, so the bias did not run")
    steps = 100 * (currents[1:] / currents[:-1] - 1)
    law = STEP ** (np.arange(CODES) - MIDDLE)
    deviation = 100 * np.abs(currents / currents[MIDDLE] / law - 1)
    return {"step_max_pct": float(np.max(steps)), "step_min_pct": float(np.min(steps)),
            "law_deviation_pct": float(np.max(deviation)),
            "worst_step_code": int(np.argmax(np.abs(steps - 100 * (STEP - 1))) + 1)}


def header_vdd(path):
    """The supply of the corner from the signoff header."""
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*\.param\s+vdd\s*=\s*\{?([-+0-9.eE]+)\}?", line, re.I)
            if match:
                return float(match.group(1))
    raise TrimError(f"{path}: no vdd parameter")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    try:
        vdd = header_vdd(header)
        path = os.path.join(folder, "trim_steps.sp")
        with open(path, "w") as handle:
            handle.write(deck(header, os.environ["SIGNOFF_NETLIST"], vdd))
        print(f"trim_steps: 64 codes at {os.environ.get('SIGNOFF_CORNER', 'the corner')}, {vdd} V", flush=True)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        with open(os.path.join(folder, "trim_steps.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise TrimError(f"ngspice exit code {result.returncode}")
        check_messages(result.stderr)
        currents = read_currents(result.stdout)
        values = figures(currents)
    except (OSError, TrimError) as error:
        print(f"trim_steps: {error}", file=sys.stderr)
        return 1
    print(f"unit_ua_32 = {1e6 * currents[MIDDLE]:.4f}")
    print(f"scale_low = {currents[0] / currents[MIDDLE]:.5f}")
    print(f"scale_high = {currents[-1] / currents[MIDDLE]:.5f}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
