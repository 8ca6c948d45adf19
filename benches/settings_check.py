#!/usr/bin/env python3
# hatsense simulator settings against a tight reference

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import bitstream  # noqa: E402
import macro  # noqa: E402

CYCLES = 30
SETTLE = 4
REFERENCE_OPTIONS = "method=gear maxord=2 reltol=1e-4 rshunt=1e12"
REFERENCE_STEP = "0.5n"


def phase_ends(time, clock, first, cycles):
    """End of every phase of the conversion, PHASE_END_MARGIN before each clock edge."""
    level = 0.5 * (clock.max() + clock.min())
    edges = np.sort(np.concatenate([bitstream.crossings(time, clock, level, rising=False),
                                    bitstream.crossings(time, clock, level, rising=True)]))
    edges = edges[edges > first]
    if len(edges) < 2 * cycles:
        raise bitstream.WaveformError(f"{len(edges)} clock edges, {2 * cycles} needed")
    return edges[:2 * cycles] - bitstream.PHASE_END_MARGIN


def compare(run_path, reference_path, cycles=CYCLES, skip=SETTLE):
    """Bits that differ and the largest end-of-phase differences of vbe and vint."""
    names = ["v(clk)", "v(bs)", "v(xdut.vbe)", "v(xdut.vint)"]
    run = bitstream.load(run_path, names)
    reference = bitstream.load(reference_path, names)
    bits = bitstream.sample_bits(run["time"], run["v(clk)"], run["v(bs)"], cycles, skip)
    bits_reference = bitstream.sample_bits(reference["time"], reference["v(clk)"],
                                           reference["v(bs)"], cycles, skip)

    # conversion starts at the rising edge before the first counted falling edge
    level = 0.5 * (reference["v(clk)"].max() + reference["v(clk)"].min())
    falling = bitstream.crossings(reference["time"], reference["v(clk)"], level, rising=False)
    first = falling[skip] - 0.6e-6
    ends = phase_ends(reference["time"], reference["v(clk)"], first, cycles)
    differences = {}
    for name in ("v(xdut.vbe)", "v(xdut.vint)"):
        ours = np.interp(ends, run["time"], run[name])
        theirs = np.interp(ends, reference["time"], reference[name])
        differences[name] = float(np.max(np.abs(ours - theirs)))
    swing = float(np.ptp(np.interp(ends, reference["time"], reference["v(xdut.vint)"])))
    return int(np.sum(bits != bits_reference)), differences, swing


def main():
    folder = os.environ["SIGNOFF_DIR"]
    common = {"cycles": CYCLES, "settle": SETTLE, "flip": None}
    records = macro.run_all(folder, [
        ("run", dict(common)),
        ("reference", dict(common, options=REFERENCE_OPTIONS, max_step=REFERENCE_STEP)),
    ])
    bad = [f"{name}: {result}" for name, result in records.items() if isinstance(result, Exception)]
    if bad:
        print("settings_check: " + "; ".join(bad), file=sys.stderr)
        return 1
    try:
        differing, differences, swing = compare(records["run"], records["reference"])
    except bitstream.WaveformError as error:
        print(f"settings_check: {error}", file=sys.stderr)
        return 1
    print(f"bits_differ = {differing}")
    print(f"vbe_diff_uv = {1e6 * differences['v(xdut.vbe)']:.2f}")
    print(f"vint_diff_mv = {1e3 * differences['v(xdut.vint)']:.3f}")
    print(f"vint_swing_mv = {1e3 * swing:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
