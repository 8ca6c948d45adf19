#!/usr/bin/env python3
# Bitstream count of a hatsense transient

import argparse
import os
import sys

import numpy as np

# C_ptat over C_vbe, in cap_cmim units
ALPHA = 15 / 2

# Sample the bipolar node this long before a phase ends, after it has settled
PHASE_END_MARGIN = 5e-9


class WaveformError(Exception):
    pass


def load(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into arrays."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number")
    if len(rows) < 2:
        raise WaveformError(f"{path}: no data")
    data = np.array(rows)
    columns = {name.lower(): index for index, name in enumerate(header)}
    result = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise WaveformError(f"{path}: no column {name}")
        result[name] = data[:, columns[key]]
    # Drop repeated time points, which ngspice writes at breakpoints
    step = np.diff(result["time"])
    if np.any(step < 0):
        raise WaveformError(f"{path}: time runs backwards")
    keep = np.concatenate([step > 0, [True]])
    return {name: values[keep] for name, values in result.items()}


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, clock, bits, cycles, skip=0):
    """Bits sampled on the falling clock edges after the first skip, as the decimation logic does."""
    level = 0.5 * (clock.max() + clock.min())
    edges = crossings(time, clock, level, rising=False)
    if len(edges) < skip + cycles:
        raise WaveformError(f"{len(edges)} falling clock edges, {skip + cycles} needed")
    sampled = np.interp(edges[skip:skip + cycles], time, bits)
    return (sampled > level).astype(int)


def bipolar_levels(time, clock, vbe, select, skip=2):
    """Mean VBE_A at one unit and at p units, read at the end of every phase."""
    level = 0.5 * (clock.max() + clock.min())
    edges = np.sort(np.concatenate([crossings(time, clock, level, rising=False),
                                    crossings(time, clock, level, rising=True)]))
    if len(edges) == 0:
        raise WaveformError("no clock edges")
    ends = edges[edges > edges[0] + skip * 1e-6] - PHASE_END_MARGIN
    if len(ends) == 0:
        raise WaveformError("too few clock edges")
    value = np.interp(ends, time, vbe)
    high = np.interp(ends, time, select) > level
    if high.all() or not high.any():
        raise WaveformError("the bipolar current never switched")
    return value[~high].mean(), value[high].mean()


def density(vbe_one, vbe_high, alpha=ALPHA):
    """Ideal ones density, alpha*dVBE / (VBE + alpha*dVBE)."""
    delta = vbe_high - vbe_one
    return alpha * delta / (vbe_one + alpha * delta)


def smallest_rise(counts):
    """Smallest rise between neighbouring entries, in the order given."""
    if len(counts) < 2:
        raise WaveformError("at least two counts are needed")
    return int(np.min(np.diff(np.asarray(counts))))


def measure(path, cycles, skip=0):
    wave = load(path, ["v(clk)", "v(bs)", "v(xdut.vbe)", "v(xdut.sel_a)"])
    bits = sample_bits(wave["time"], wave["v(clk)"], wave["v(bs)"], cycles, skip)
    vbe_one, vbe_high = bipolar_levels(wave["time"], wave["v(clk)"], wave["v(xdut.vbe)"],
                                       wave["v(xdut.sel_a)"], skip + 2)
    return int(bits.sum()), vbe_one, vbe_high


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count a hatsense bitstream.")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--skip", type=int, default=0,
                        help="clock cycles before the conversion's first bit")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--sweep", nargs="+", metavar="TAG=FILE",
                        help="count several runs in rising temperature")
    parser.add_argument("file", nargs="?")
    args = parser.parse_args(argv)

    try:
        if args.sweep:
            counts = []
            for item in args.sweep:
                tag, _, name = item.partition("=")
                print(f"counting {name}", file=sys.stderr)
                count, vbe_one, vbe_high = measure(os.path.join(args.dir, name), args.cycles, args.skip)
                counts.append(count)
                print(f"count_{tag} = {count}")
                print(f"mu_{tag} = {density(vbe_one, vbe_high):.5f}")
            print(f"min_step_counts = {smallest_rise(counts)}")
        else:
            if not args.file:
                parser.error("a file or --sweep is needed")
            print(f"counting {args.file}", file=sys.stderr)
            count, vbe_one, vbe_high = measure(os.path.join(args.dir, args.file), args.cycles, args.skip)
            mu = density(vbe_one, vbe_high)
            print(f"count = {count}")
            print(f"mu = {mu:.5f}")
            print(f"vbe_mv = {1e3 * vbe_one:.3f}")
            print(f"dvbe_mv = {1e3 * (vbe_high - vbe_one):.4f}")
            print(f"count_error = {abs(count - args.cycles * mu):.3f}")
    except WaveformError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
