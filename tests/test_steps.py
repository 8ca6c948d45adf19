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
TERMS = {"delta_000": 1.5e-3, "delta_001": 1.1e-3, "delta_010": -0.7e-3, "delta_011": -0.2e-3,
         "delta_100": 0.4e-3, "delta_101": 0.9e-3, "delta_110": -2.2e-3, "delta_111": -1.6e-3,
         "swap_gain": 0.024, "swap_offset": 3.1e-3, "reset_offset": -1.3e-3}


def synthetic_run(values, terms, celsius=27.0):
    """Levels at the end of each ph2 of a run that follows the cycle equation plus the given terms."""
    flips, made, bits = steps.schedule(values, celsius)
    chops = steps.chop_states(flips)
    vbe_1, delta = steps.operating_point(values, celsius)
    held = [0.0] * (steps.SETTLE + 1)
    v = 0.0
    for cycle in range(steps.SETTLE, steps.SETTLE + steps.CYCLES):
        chop = chops[cycle]
        start = 0.0 if cycle == steps.SETTLE else v
        if cycle > steps.SETTLE and chop != chops[cycle - 1]:
            start = -(1 + terms["swap_gain"]) * start + terms["swap_offset"] if chop else -start
        v = steps.ideal_step(values, start, bits[cycle], chop, vbe_1, delta) \
            + terms[f"delta_{bits[cycle]}{chop}{bits[cycle - 1]}"]
        if cycle == steps.SETTLE:
            v += terms["reset_offset"]
        held.append(v)
    return np.array(held), bits, chops


def met_combinations(bits, chops):
    return {(bits[cycle], chops[cycle], bits[cycle - 1]) for cycle in range(steps.SETTLE + 1, len(bits))
            if chops[cycle] == chops[cycle - 1]}


def test_schedule_and_decisions_follow_the_loop():
    print("the ideal loop's bits have the density of the example, every chop state sees both bits,")
    print("and the two swaps from 0 to 1 meet vint far apart")
    values = evaluate.read_params(EXAMPLE)
    flips, made, bits = steps.schedule(values, 27.0)
    assert len(made) == len(bits) == steps.SETTLE + steps.CYCLES
    vbe_1, delta = steps.operating_point(values, 27.0)
    alpha = values["c_ptat"] / values["c_vbe"]
    mu = alpha * delta / (vbe_1 + alpha * delta)
    assert abs(sum(bits[steps.SETTLE:]) - mu * steps.CYCLES) < 3
    chops = steps.chop_states(flips)
    assert [chops[steps.SETTLE + flip - 1] for flip in flips] == [0, 1, 0]
    assert [chops[steps.SETTLE + flip] for flip in flips] == [1, 0, 1]
    _, _, swapped = steps.loop(values, 27.0, flips)
    assert abs(swapped[steps.SETTLE + flips[0]] - swapped[steps.SETTLE + flips[2]]) > steps.SWAP_SPREAD
    # The decision after a flip keeps the old chop
    flip = steps.SETTLE + flips[0]
    assert made[flip] == bits[flip]
    assert made[flip + 1] != bits[flip + 1]


def test_terms_recovered_from_a_known_run():
    print("known terms put into a synthetic run come back, each in its own place")
    values = evaluate.read_params(EXAMPLE)
    held, bits, chops = synthetic_run(values, TERMS)
    terms, spread = steps.fit_terms(values, 27.0, held, bits, chops)
    met = met_combinations(bits, chops)
    print(f"combinations met by the example's loop: {sorted(met)}")
    for key, value in TERMS.items():
        if key.startswith("delta_") and tuple(int(ch) for ch in key[-3:]) not in met:
            continue
        assert terms[key] == pytest.approx(value, abs=1e-9 if key != "swap_gain" else 1e-6), key
    assert spread < 1e-9

    # Swap two terms and see them swap
    swapped = dict(TERMS, delta_000=TERMS["delta_010"], delta_010=TERMS["delta_000"])
    held, bits, chops = synthetic_run(values, swapped)
    terms, _ = steps.fit_terms(values, 27.0, held, bits, chops)
    assert terms["delta_000"] == pytest.approx(TERMS["delta_010"], abs=1e-9)
    assert terms["delta_010"] == pytest.approx(TERMS["delta_000"], abs=1e-9)


def test_missing_combination_takes_its_pair_mean():
    print("a combination that the run never met takes the mean of its bit and chop state")
    values = evaluate.read_params(EXAMPLE)
    held, bits, chops = synthetic_run(values, TERMS)
    terms, _ = steps.fit_terms(values, 27.0, held, bits, chops)
    met = met_combinations(bits, chops)
    absent = [combination for combination in steps.COMBINATIONS if combination not in met]
    assert absent, "the example's loop meets every combination"
    for bit, chop, before in absent:
        present = [TERMS[f"delta_{bit}{chop}{other}"] for other in (0, 1) if (bit, chop, other) in met]
        assert present
        assert terms[f"delta_{bit}{chop}{before}"] == pytest.approx(present[0], abs=1e-9)


def test_terms_need_every_bit_and_chop():
    print("a run whose bits never take one value in one chop state fails, and so do swaps too close")
    values = evaluate.read_params(EXAMPLE)
    held, bits, chops = synthetic_run(values, TERMS)
    lost = [0 if chops[cycle] else bit for cycle, bit in enumerate(bits)]
    with pytest.raises(steps.StepError):
        steps.fit_terms(values, 27.0, held, lost, chops)
    held_close = held.copy()
    flips = [cycle for cycle in range(steps.SETTLE + 1, len(chops)) if chops[cycle] and not chops[cycle - 1]]
    held_close[flips[1]] = held_close[flips[0]] + 1e-3
    with pytest.raises(steps.StepError):
        steps.fit_terms(values, 27.0, held_close, bits, chops)


def test_held_levels_read_and_short_run(tmp_path):
    print("levels are read at the end of each ph2, and a run that ends early or is missing fails")
    total = 6
    time = np.linspace(0, drive.FIRST_EDGE + (total + 1) * drive.PERIOD, 4001)
    cycle = np.floor((time - drive.FIRST_EDGE) / drive.PERIOD + 0.5)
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
    print("a forcing level is set in the middle of the ph2 before its cycle and held through it")
    points = drive.decision_points([0, 1, 1, 0], 1)
    moment = lambda cycle, phase: drive.FIRST_EDGE + (cycle + phase) * drive.PERIOD  # noqa: E731
    assert drive.level_at(points, moment(0, 0.25)) == 0.0
    assert drive.level_at(points, moment(0, 0.7)) == 0.0
    assert drive.level_at(points, moment(0, 0.8)) == 1.0
    assert drive.level_at(points, moment(1, 0.05)) == 1.0
    assert drive.level_at(points, moment(2, 0.5)) == 1.0
    assert drive.level_at(points, moment(3, 0.05)) == 0.0
    other = drive.decision_points([0, 1, 1, 0], 0)
    for cycle in range(4):
        assert drive.level_at(other, moment(cycle, 0.05)) == 1.0 - drive.level_at(points, moment(cycle, 0.05))
    text = drive.forced_quantizer([0, 1, 1, 0])
    assert "hs_quant" in text and ".subckt forced_quant VDD VSS vbp vint vq clk_q qa qb" in text
