#!/usr/bin/env python3
# hatsense integrator steps with given decisions, for the model fit

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import bitstream  # noqa: E402
import drive  # noqa: E402
import macro  # noqa: E402

KELVIN = 273.15
T_REFERENCE = 300.15

SETTLE = 4
CYCLES = 40
# chop rises, falls and rises again, so two swaps from 0 to 1 see two levels of vint
FLIPS = (10, 20, 30)
FIRST_FLIP_RANGE = range(8, 13)
LAST_FLIP_RANGE = range(26, 35)
SWAP_SPREAD = 20e-3
# hs_quant stays on vint and makes its own decision. Where vint lies this
# close to vq that decision may differ from the forced one, and its kickback
# and timing with it, so that cycle and the next are left out.
DECISION_MARGIN = 5e-3
# Read vint at the end of each ph2, once the transfer has settled and before
# the next decision, whose steering moves vint for a while in ph1
END_PHASE = -0.02

# delta_BCP is the term of a transfer with bit B in chop state C after bit P
COMBINATIONS = tuple((bit, chop, before) for bit in (0, 1) for chop in (0, 1) for before in (0, 1))
KEYS = tuple(f"delta_{bit}{chop}{before}" for bit, chop, before in COMBINATIONS) \
    + ("swap_gain", "swap_offset", "reset_offset")


class StepError(Exception):
    pass


def operating_point(values, celsius):
    """VBE_A at one unit and delta VBE at trim code 32 from a parameter set."""
    kelvin = celsius + KELVIN
    ambient = (kelvin - T_REFERENCE) / 100
    t_1 = (kelvin + values["rth"] * (values["power1_c0"] + values["power1_c1"] * ambient)
           - T_REFERENCE) / 100
    t_p = (kelvin + values["rth"] * (values["powerp_c0"] + values["powerp_c1"] * ambient)
           - T_REFERENCE) / 100
    vbe_1 = sum(values[f"vbe1_c{index}"] * t_1 ** index for index in range(4))
    vbe_p = sum(values[f"vbep_c{index}"] * t_p ** index for index in range(4))
    return vbe_1, vbe_p - vbe_1


def factors(values, c_s):
    """Leak g_s and attenuation h_s of a transfer through c_s."""
    c_int, gain = values["c_int"], values["ota_gain"]
    return 1 - c_s / (c_int * gain), 1 - (c_int + c_s + values["c_par"]) / (c_int * gain)


def ideal_step(values, v, bit, chop, vbe_1, delta):
    """The cycle equation without the measured terms."""
    sign = -1.0 if chop else 1.0
    c_s = values["c_vbe"] if bit else values["c_ptat"]
    g_s, h_s = factors(values, c_s)
    charge = sign * ((1 - bit) * values["c_ptat"] * delta - bit * values["c_vbe"] * vbe_1) \
        + c_s * values["ota_offset"]
    return g_s * v + h_s * charge / values["c_int"]


def chop_states(flips, settle=SETTLE, cycles=CYCLES):
    """chop of every cycle, toggled at each converting cycle of flips."""
    states, level = [], 0
    for cycle in range(settle + cycles):
        if cycle - settle in flips:
            level = 1 - level
        states.append(level)
    return states


def loop(values, celsius, flips, settle=SETTLE, cycles=CYCLES):
    """Decisions, bits and vint before each swap of the ideal loop.

    A decision is 1 for vint above vq. The bit of a cycle is its decision in
    the sign of the chop before it, as hs_ctrl takes it.
    """
    vbe_1, delta = operating_point(values, celsius)
    chops = chop_states(flips, settle, cycles)
    v, chop_before = 0.0, 0
    made, bits, swapped = [], [], {}
    for cycle in range(settle + cycles):
        decision = int(v > 0)
        bit = decision ^ chop_before
        chop = chops[cycle]
        if cycle <= settle:
            v = 0.0
        if chop != chop_before:
            swapped[cycle] = v
            v = -v
        chop_before = chop
        v = ideal_step(values, v, bit, chop, vbe_1, delta)
        made.append(decision)
        bits.append(bit)
    return made, bits, swapped


def schedule(values, celsius):
    """Flips whose two swaps from 0 to 1 meet vint as far apart as the loop allows.

    Both swaps must meet vint well away from vq, where the quantizer's own
    decision agrees with the forced one.
    """
    best = None
    for first in FIRST_FLIP_RANGE:
        for last in LAST_FLIP_RANGE:
            flips = (first, FLIPS[1], last)
            made, bits, swapped = loop(values, celsius, flips)
            rises = [swapped[SETTLE + flips[0]], swapped[SETTLE + flips[2]]]
            if min(abs(rise) for rise in rises) < 3 * DECISION_MARGIN:
                continue
            if best is None or abs(rises[0] - rises[1]) > best[0]:
                best = (abs(rises[0] - rises[1]), flips, made, bits)
    if best is None:
        raise StepError("no schedule puts both swaps away from vq")
    return best[1:]


def held_levels(path, total):
    """vint - vg at the end of the ph2 of every cycle before cycle total."""
    wave = bitstream.load(path, ["v(xdut.vint)", "v(xdut.vg)"])
    moments = drive.FIRST_EDGE + (np.arange(total + 1) + END_PHASE) * drive.PERIOD
    if not wave["time"][0] < moments[0] or not moments[-1] < wave["time"][-1]:
        raise StepError(f"{path}: the run does not cover every cycle")
    return np.interp(moments, wave["time"], wave["v(xdut.vint)"] - wave["v(xdut.vg)"])


def fit_terms(values, celsius, held, bits, chops, settle=SETTLE):
    """The measured terms of the cycle equation from the held levels of a run.

    held[k] is vint at the end of cycle k - 1, after its transfer. A
    transfer's term is what it added beyond the cycle equation, averaged over
    the cycles of its bit, chop state and bit before, leaving out the cycles
    that follow a decision on vint within DECISION_MARGIN of vq. A
    combination that the run never met takes the mean of its bit and chop
    state. The reset cycle
    adds its own offset, and each swap from chop 0 to 1 a gain and an offset
    on vint, fitted through the two swaps of the run.
    """
    vbe_1, delta = operating_point(values, celsius)
    errors, swaps = {}, []
    reset_error = None
    for cycle in range(settle, len(bits)):
        chop = chops[cycle]
        start = 0.0 if cycle == settle else held[cycle]
        flipped = cycle > settle and chop != chops[cycle - 1]
        if flipped:
            start = -start
        error = held[cycle + 1] - ideal_step(values, start, bits[cycle], chop, vbe_1, delta)
        key = (bits[cycle], chop, bits[cycle - 1])
        near = cycle > settle + 1 and min(abs(held[cycle]), abs(held[cycle - 1])) < DECISION_MARGIN
        if cycle == settle:
            reset_error = (key, error)
        elif flipped:
            if chop == 1:
                swaps.append((key, held[cycle], error))
        elif near:
            continue
        else:
            errors.setdefault(key, []).append(error)
    pairs = {}
    for (bit, chop, _), found in errors.items():
        pairs.setdefault((bit, chop), []).extend(found)
    missing = [pair for pair in ((0, 0), (0, 1), (1, 0), (1, 1)) if pair not in pairs]
    if missing:
        raise StepError(f"no transfer with bit {missing[0][0]} and chop {missing[0][1]}")
    terms = {}
    for bit, chop, before in COMBINATIONS:
        found = errors.get((bit, chop, before), pairs[(bit, chop)])
        terms[f"delta_{bit}{chop}{before}"] = float(np.mean(found))
    spread = max(float(np.std(found)) for found in errors.values())

    key, error = reset_error
    terms["reset_offset"] = float(error - terms["delta_{}{}{}".format(*key)])

    # Fit -(1 + gain) v + offset through the two swaps
    if len(swaps) != 2:
        raise StepError(f"{len(swaps)} swaps from chop 0 to 1, two are needed")
    levels = np.array([level for _, level, _ in swaps])
    if abs(levels[0] - levels[1]) < SWAP_SPREAD:
        raise StepError(f"the two swaps met vint {1e3 * abs(levels[0] - levels[1]):.1f} mV apart, "
                        f"under {1e3 * SWAP_SPREAD:.0f} mV")
    extra = []
    for key, level, error in swaps:
        g_s, _ = factors(values, values["c_vbe"] if key[0] else values["c_ptat"])
        extra.append((error - terms["delta_{}{}{}".format(*key)]) / g_s)
    gain = -(extra[0] - extra[1]) / (levels[0] - levels[1])
    terms["swap_gain"] = float(gain)
    terms["swap_offset"] = float(extra[0] + gain * levels[0])
    return terms, spread


def measure(values, celsius, folder, environ=None):
    """Run the macro with forced decisions at the corner and fit the measured terms.

    Returns the terms, the largest spread of one term's errors, and the path of the run.
    """
    flips, made, bits = schedule(values, celsius)
    os.makedirs(folder, exist_ok=True)
    record = macro.run(folder, "steps", {"cycles": CYCLES, "settle": SETTLE, "flip": None,
                                         "flips": list(flips), "decisions": made}, environ)
    wave = bitstream.load(record, ["v(clk)", "v(bs)"])
    seen = bitstream.sample_bits(wave["time"], wave["v(clk)"], wave["v(bs)"], SETTLE + CYCLES)
    if list(seen[SETTLE:]) != bits[SETTLE:]:
        raise StepError(f"{record}: bs ran {''.join(map(str, seen[SETTLE:]))}, "
                        f"the decisions asked for {''.join(map(str, bits[SETTLE:]))}")
    chops = chop_states(flips)
    terms, spread = fit_terms(values, celsius, held_levels(record, SETTLE + CYCLES), bits, chops)
    return terms, spread, record
