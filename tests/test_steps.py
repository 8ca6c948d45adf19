# Tests of the integrator terms measured with given decisions

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import drive  # noqa: E402
import evaluate  # noqa: E402
import macro  # noqa: E402
import steps  # noqa: E402

EXAMPLE = os.path.join(HERE, "cases", "model_params_example.txt")
TERMS = {"delta_00": 1.5e-3, "delta_01": -0.7e-3, "delta_10": 0.4e-3, "delta_11": -2.2e-3,
         "swap_offset": 3.1e-3, "reset_offset": -1.3e-3}


def synthetic_run(values, terms, celsius=27.0):
    """Held levels of a run that follows the cycle equation plus the given terms."""
    made, bits = steps.decisions(values, celsius)
    vbe_1, delta = steps.operating_point(values, celsius)
    held = [0.0] * (steps.SETTLE + 1)
    v = 0.0
    for cycle in range(steps.SETTLE, steps.SETTLE + steps.CYCLES):
        chop = int(cycle >= steps.SETTLE + steps.FLIP)
        start = 0.0 if cycle == steps.SETTLE else v
        if cycle == steps.SETTLE + steps.FLIP:
            start = -start + terms["swap_offset"]
        v = steps.ideal_step(values, start, bits[cycle], chop, vbe_1, delta) \
            + terms[f"delta_{bits[cycle]}{chop}"]
        if cycle == steps.SETTLE:
            v += terms["reset_offset"]
        held.append(v)
    return np.array(held), bits


def test_decisions_follow_the_loop():
    print("the ideal loop's bits have the density of the example and both chops see both bits")
    values = evaluate.read_params(EXAMPLE)
    made, bits = steps.decisions(values, 27.0)
    assert len(made) == len(bits) == steps.SETTLE + steps.CYCLES
    vbe_1, delta = steps.operating_point(values, 27.0)
    alpha = values["c_ptat"] / values["c_vbe"]
    mu = alpha * delta / (vbe_1 + alpha * delta)
    counted = bits[steps.SETTLE:]
    assert abs(sum(counted) - mu * steps.CYCLES) < 2
    for half in (counted[:steps.FLIP], counted[steps.FLIP:]):
        assert 0 < sum(half) < len(half)
    # The decision after the flip keeps the old chop, so it differs from its bit there
    flip = steps.SETTLE + steps.FLIP
    assert made[flip] == bits[flip]
    assert made[flip + 1] != bits[flip + 1]


def test_terms_recovered_from_a_known_run():
    print("known terms put into a synthetic run come back, each in its own place")
    values = evaluate.read_params(EXAMPLE)
    held, bits = synthetic_run(values, TERMS)
    terms, spread = steps.fit_terms(values, 27.0, held, bits)
    for key, value in TERMS.items():
        assert terms[key] == pytest.approx(value, abs=1e-9), key
    assert spread < 1e-9

    # Swap two terms and see them swap
    swapped = dict(TERMS, delta_00=TERMS["delta_01"], delta_01=TERMS["delta_00"])
    held, bits = synthetic_run(values, swapped)
    terms, _ = steps.fit_terms(values, 27.0, held, bits)
    assert terms["delta_00"] == pytest.approx(TERMS["delta_01"], abs=1e-9)
    assert terms["delta_01"] == pytest.approx(TERMS["delta_00"], abs=1e-9)


def test_terms_need_every_bit_and_chop():
    print("a run whose bits never take one value in one chop state fails")
    values = evaluate.read_params(EXAMPLE)
    held, bits = synthetic_run(values, TERMS)
    for cycle in range(steps.SETTLE + steps.FLIP + 1, len(bits)):
        bits[cycle] = 0
    with pytest.raises(steps.StepError):
        steps.fit_terms(values, 27.0, held, bits)


def test_held_levels_read_and_short_run(tmp_path):
    print("held levels are read in ph1, and a run that ends early or is missing fails")
    total = 6
    time = np.linspace(0, drive.FIRST_EDGE + (total + 1) * drive.PERIOD, 4001)
    cycle = np.floor((time - drive.FIRST_EDGE) / drive.PERIOD)
    path = tmp_path / "run.txt"
    with open(path, "w") as handle:
        handle.write("time v(xdut.vint) v(xdut.vg)\n")
        np.savetxt(handle, np.column_stack([time, 0.5 + 0.01 * cycle, np.full_like(time, 0.5)]))
    assert steps.held_levels(str(path), total) == pytest.approx(0.01 * np.arange(total + 1), abs=1e-9)
    with pytest.raises(steps.StepError):
        steps.held_levels(str(path), total + 2)
    with pytest.raises(steps.bitstream.WaveformError):
        steps.held_levels(str(tmp_path / "none.txt"), total)


def test_forced_macro_replaces_the_quantizer():
    print("the stand-in takes hs_quant's place, and a netlist without it fails")
    with open(os.path.join(ROOT, "spice", "hatsense.spice")) as handle:
        text = handle.read()
    forced = macro.forced_macro(text)
    assert ".subckt hatsense_forced " in forced and ".ends hatsense_forced" in forced
    assert " forced_quant\n" in forced and " hs_quant\n" not in forced
    with pytest.raises(macro.RunError):
        macro.forced_macro(text.replace(" hs_quant\n", " other_cell\n"))


def test_forced_quantizer_levels():
    print("each output is high from the decision to just after the falling edge of its cycles")
    points = drive.decision_points([0, 1, 1, 0], 1)
    middle = drive.FIRST_EDGE + 1.25 * drive.PERIOD
    assert drive.level_at(points, middle) == 1.0
    assert drive.level_at(points, drive.FIRST_EDGE + 0.25 * drive.PERIOD) == 0.0
    assert drive.level_at(points, drive.FIRST_EDGE + 3.25 * drive.PERIOD) == 0.0
    assert drive.level_at(points, drive.FIRST_EDGE + 1 * drive.PERIOD + 0.5 * drive.DECISION_DELAY) == 0.0
