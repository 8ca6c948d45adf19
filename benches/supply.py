#!/usr/bin/env python3
# hatsense supply, mean current of the macro over 20 converting cycles

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import bitstream  # noqa: E402
import drive  # noqa: E402
import macro  # noqa: E402

CYCLES = 25
SETTLE = 4
# converting cycles 5 to 25
FROM_CYCLE = 5


def mean_current(path, start, stop):
    """Mean current drawn from the macro's supply between start and stop, in A."""
    wave = bitstream.load(path, ["i(vdd)"])
    time, current = wave["time"], -wave["i(vdd)"]
    if time[0] > start or time[-1] < stop:
        raise bitstream.WaveformError(f"{path}: record does not cover {start} to {stop} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        record = macro.run(folder, "supply", {"cycles": CYCLES, "settle": SETTLE, "flip": None})
        start = drive.FIRST_EDGE + (SETTLE + FROM_CYCLE) * drive.PERIOD
        stop = drive.FIRST_EDGE + (SETTLE + CYCLES) * drive.PERIOD
        current = mean_current(record, start, stop)
    except (macro.RunError, bitstream.WaveformError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(f"idd_ua = {1e6 * current:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
