# Tests of the supply sensitivity bench

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import blocks  # noqa: E402
import supply_sensitivity as bench  # noqa: E402

TRANSFER = {"a_c": 767.9, "b_c": -267.9}
ALPHA = 7.5
VBE = 0.665


def delta_for(celsius, vbe=VBE, alpha=ALPHA, transfer=TRANSFER):
    """delta-VBE that reads celsius with VBE at one unit."""
    mu = (celsius - transfer["b_c"]) / transfer["a_c"]
    return mu * vbe / (alpha * (1.0 - mu))


def figures(vbe_one=VBE, delta=0.055, current=1e-6, ratio=8.0):
    return {"current_1": current, "current_p": ratio * current, "vbe_1": vbe_one,
            "vbe_p": vbe_one + delta, "vbe_1_early": vbe_one + 5e-6,
            "vbe_p_early": vbe_one + delta - 5e-6}


def test_reading_known_answer():
    print("VBE and delta-VBE built for 27 C and 85 C read back as 27 C and 85 C")
    for celsius in (27.0, 85.0):
        delta = delta_for(celsius)
        assert bench.reading(VBE, VBE + delta, ALPHA, TRANSFER) == pytest.approx(celsius, abs=1e-9)


def test_slope_known_answer():
    print("27.6 C at 1.08 V and 26.4 C at 1.32 V give 5 C/V")
    readings = {1.08: 27.6, 1.2: 27.0, 1.32: 26.4}
    assert bench.slope(readings) == pytest.approx(5.0, rel=1e-9)

    print("the same through the readings of two supplies")
    low = bench.reading(VBE, VBE + delta_for(27.3), ALPHA, TRANSFER)
    high = bench.reading(VBE + 1e-3, VBE + 1e-3 + delta_for(27.06, VBE + 1e-3), ALPHA, TRANSFER)
    assert bench.slope({1.08: low, 1.32: high}) == pytest.approx(1.0, rel=1e-6)


def test_slope_sign_and_order():
    print("a reading that rises with the supply gives the same slope as one that falls")
    falling = {1.08: 27.6, 1.2: 27.0, 1.32: 26.4}
    rising = {1.08: 26.4, 1.2: 27.0, 1.32: 27.6}
    assert bench.slope(falling) == pytest.approx(bench.slope(rising))
    assert bench.slope(rising) > 0

    print("the supplies in either order give the same slope")
    assert bench.slope({1.32: 26.4, 1.08: 27.6}) == pytest.approx(5.0)
    assert bench.slope({1.32: 27.6, 1.08: 26.4}) == pytest.approx(5.0)

    print("the ends of the span are used, not the middle")
    assert bench.slope({1.08: 27.0, 1.2: 30.0, 1.32: 27.24}) == pytest.approx(1.0)


def test_swapped_vbe_fails():
    print("VBE at p units below VBE at one unit is no running front end")
    with pytest.raises(bench.BenchError):
        bench.reading(VBE + 0.055, VBE, ALPHA, TRANSFER)


def test_supply_point_reads_its_figures():
    print("a clean run gives VBE at one and p units and the unit current")
    assert bench.supply_point("run", figures()) == pytest.approx((VBE, VBE + 0.055, 1e-6))


def test_missing_figure_fails():
    print("a run without one of its figures fails")
    for key in bench.REQUIRED:
        broken = figures()
        del broken[key]
        with pytest.raises(bench.BenchError):
            bench.supply_point("run", broken)


def test_bad_operating_point_fails():
    print("a stopped core, an unsettled vbe and a wrong unit ratio fail")
    with pytest.raises(bench.BenchError):
        bench.supply_point("run", figures(current=1e-12))
    unsettled = figures()
    unsettled["vbe_1_early"] = VBE + 1e-3
    with pytest.raises(bench.BenchError):
        bench.supply_point("run", unsettled)
    with pytest.raises(bench.BenchError):
        bench.supply_point("run", figures(ratio=1.0))


def test_garbled_simulator_output_fails():
    print("a log with an error, a garbled figure or a wrong temperature fails")
    good = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nvbe_1 = 6.65e-01\n"
    assert blocks.check_log(good, 27.0)["vbe_1"] == pytest.approx(0.665)
    for text in ("Doing analysis at TEMP = 27.0\nvbe_1 = 6.6x5e-01\n",
                 "Doing analysis at TEMP = 27.0\nError: timestep too small\nvbe_1 = 0.665\n",
                 "Doing analysis at TEMP = 27.0\nvbe_1 = nan\n",
                 "vbe_1 = 0.665\n",
                 "Doing analysis at TEMP = -40.0\nvbe_1 = 0.665\n"):
        with pytest.raises(blocks.SimulationError):
            bench.supply_point("run", blocks.check_log(text, 27.0))


def test_missing_environment_fails(monkeypatch):
    print("the bench stops when signoff gives it no header or netlist")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(bench.BenchError):
        bench.main()


def test_deck_takes_the_supply():
    print("the deck runs at the supply given, with no {vdd} left")
    deck = bench.supply_deck(1.08, 3e-13)
    assert "{vdd}" not in deck
    assert "pwl(0 0 1u 1.08)" in deck
