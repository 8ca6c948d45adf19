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
# first edge, settling cycles, conversion and the last half cycle, in us
STOP_US = 2 + SETTLE + CYCLES + 0.6


def tag(celsius):
    return f"m{-celsius}" if celsius < 0 else str(celsius)


def write_decks(folder, environ=None):
    decks = []
    for celsius in TEMPERATURES:
        path = os.path.join(folder, f"sweep_{tag(celsius)}.sp")
        macro.write_deck(path, f"mod_sweep at {celsius} C", "drive_mod_sweep.spice", STOP_US,
                         f"sweep_{tag(celsius)}.txt", celsius=celsius, environ=environ)
        decks.append((celsius, path))
    return decks


def main():
    folder = os.environ["SIGNOFF_DIR"]
    decks = write_decks(folder)
    if not macro.run_all([(f"{celsius} C", deck) for celsius, deck in decks], folder):
        return 1

    # Count each record in rising temperature
    counts = []
    try:
        for celsius in TEMPERATURES:
            path = os.path.join(folder, f"sweep_{tag(celsius)}.txt")
            count, vbe_one, vbe_high = bitstream.measure(path, CYCLES, SETTLE)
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
