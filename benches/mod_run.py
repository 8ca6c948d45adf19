#!/usr/bin/env python3
# hatsense mod_run, 200 cycles from integrator reset with the chop flip at cycle 100

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import bitstream  # noqa: E402
import macro  # noqa: E402

CYCLES = 200
SETTLE = 4
FLIP = 100


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        record = macro.run(folder, "mod_run", {"cycles": CYCLES, "settle": SETTLE, "flip": FLIP})
        count, vbe_one, vbe_high = bitstream.measure(record, CYCLES, SETTLE)
    except (macro.RunError, bitstream.WaveformError) as error:
        print(f"mod_run: {error}", file=sys.stderr)
        return 1
    mu = bitstream.density(vbe_one, vbe_high)
    print(f"count = {count}")
    print(f"mu = {mu:.5f}")
    print(f"vbe_mv = {1e3 * vbe_one:.3f}")
    print(f"dvbe_mv = {1e3 * (vbe_high - vbe_one):.4f}")
    print(f"count_error = {abs(count - CYCLES * mu):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
