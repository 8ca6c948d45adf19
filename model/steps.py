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
CYCLES = 32
FLIP = 16
# Read vint in ph1 after each transfer, where mod_run reads its residue
HOLD_PHASE = 0.45

KEYS = ("delta_00", "delta_01", "delta_10", "delta_11", "swap_offset", "reset_offset")


class StepError(Exception):
    pass


def operating_point(values, celsius):
    """VBE_A at one unit and delta VBE at trim code 32 from a parameter set."""
    kelvin = celsius + KELVIN
    t_1 = (kelvin + values["rth"] * (values["power1_c0"] + values["power1_c1"] * (kelvin - T_REFERENCE) / 100)
           - T_REFERENCE) / 100
    t_p = (kelvin + values["rth"] * (values["powerp_c0"] + values["powerp_c1"] * (kelvin - T_REFERENCE) / 100)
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


def decisions(values, celsius, settle=SETTLE, cycles=CYCLES, flip=FLIP):
    """Decisions and bits of the ideal loop, so the stand-in keeps vint in its running range.

    A decision is 1 for vint above vq. The bit of a cycle is its decision in
    the sign of the chop before it, as hs_ctrl takes it.
    """
    vbe_1, delta = operating_point(values, celsius)
    v, chop_before = 0.0, 0
    made, bits = [], []
    for cycle in range(settle + cycles):
        decision = int(v > 0)
        bit = decision ^ chop_before
        chop = int(cycle >= settle + flip)
        if cycle <= settle:
            v = 0.0
        if chop != chop_before:
            v = -v
        chop_before = chop
        v = ideal_step(values, v, bit, chop, vbe_1, delta)
        made.append(decision)
        bits.append(bit)
    return made, bits


def held_levels(path, total):
    """vint - vg held in ph1 of every cycle from 0 to total."""
    wave = bitstream.load(path, ["v(xdut.vint)", "v(xdut.vg)"])
    moments = drive.FIRST_EDGE + (np.arange(total + 1) + HOLD_PHASE) * drive.PERIOD
    if not wave["time"][0] < moments[0] or not moments[-1] < wave["time"][-1]:
        raise StepError(f"{path}: the run does not cover every cycle")
    return np.interp(moments, wave["time"], wave["v(xdut.vint)"] - wave["v(xdut.vg)"])


def fit_terms(values, celsius, held, bits, settle=SETTLE, flip=FLIP):
    """The measured terms of the cycle equation from the held levels of a run.

    Each transfer's error is what the run did beyond the cycle equation. The
    reset cycle and the flip cycle add their own offset to it.
    """
    vbe_1, delta = operating_point(values, celsius)
    errors = {}
    special = {}
    for cycle in range(settle, len(bits)):
        chop = int(cycle >= settle + flip)
        start = 0.0 if cycle == settle else held[cycle]
        if cycle == settle + flip:
            start = -start
        error = held[cycle + 1] - ideal_step(values, start, bits[cycle], chop, vbe_1, delta)
        if cycle in (settle, settle + flip):
            special[cycle] = (bits[cycle], chop, error)
        else:
            errors.setdefault((bits[cycle], chop), []).append(error)
    missing = [key for key in ((0, 0), (0, 1), (1, 0), (1, 1)) if key not in errors]
    if missing:
        raise StepError(f"no transfer with bit {missing[0][0]} and chop {missing[0][1]}")
    terms = {f"delta_{bit}{chop}": float(np.mean(errors[(bit, chop)])) for bit, chop in errors}
    spread = max(float(np.std(errors[key])) for key in errors)
    bit, chop, error = special[settle]
    terms["reset_offset"] = error - terms[f"delta_{bit}{chop}"]
    bit, chop, error = special[settle + flip]
    g_s, _ = factors(values, values["c_vbe"] if bit else values["c_ptat"])
    terms["swap_offset"] = (error - terms[f"delta_{bit}{chop}"]) / g_s
    return terms, spread


def measure(values, celsius, folder, environ=None):
    """Run the macro with the stand-in quantizer at the corner and fit the measured terms.

    Returns the terms, the largest spread of one term's errors, and the path of the run.
    """
    made, bits = decisions(values, celsius)
    os.makedirs(folder, exist_ok=True)
    record = macro.run(folder, "steps", {"cycles": CYCLES, "settle": SETTLE, "flip": FLIP,
                                         "decisions": made}, environ)
    wave = bitstream.load(record, ["v(clk)", "v(bs)"])
    seen = bitstream.sample_bits(wave["time"], wave["v(clk)"], wave["v(bs)"], SETTLE + CYCLES)
    if list(seen[SETTLE:]) != bits[SETTLE:]:
        raise StepError(f"{record}: bs ran {''.join(map(str, seen[SETTLE:]))}, "
                        f"the decisions asked for {''.join(map(str, bits[SETTLE:]))}")
    terms, spread = fit_terms(values, celsius, held_levels(record, SETTLE + CYCLES), bits)
    return terms, spread, record
