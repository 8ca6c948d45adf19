#!/usr/bin/env python3
# hatsense mod_sweep, five temperatures side by side

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import bitstream  # noqa: E402
import macro  # noqa: E402

TEMPERATURES = (-40, 0, 40, 85, 125)
CYCLES = 60
SETTLE = 4
FLIP = 30


def tag(celsius):
    return f"m{-celsius}" if celsius < 0 else str(celsius)


def runs():
    return [(f"sweep_{tag(celsius)}",
             {"cycles": CYCLES, "settle": SETTLE, "flip": FLIP, "celsius": celsius})
            for celsius in TEMPERATURES]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    records = macro.run_all(folder, runs())
    bad = [f"{name}: {result}" for name, result in records.items() if isinstance(result, Exception)]
    if bad:
        print("mod_sweep: " + "; ".join(bad), file=sys.stderr)
        return 1

    # Count each record in rising temperature
    counts = []
    try:
        for celsius in TEMPERATURES:
            count, vbe_one, vbe_high = bitstream.measure(records[f"sweep_{tag(celsius)}"],
                                                         CYCLES, SETTLE)
            counts.append(count)
            print(f"count_{tag(celsius)} = {count}")
            print(f"mu_{tag(celsius)} = {bitstream.density(vbe_one, vbe_high):.5f}")
        print(f"min_step_counts = {bitstream.smallest_rise(counts)}")
    except bitstream.WaveformError as error:
        print(f"mod_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
