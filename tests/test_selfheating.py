# Tests of the self-heating check

import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import evaluate  # noqa: E402
import selfheating  # noqa: E402

EXAMPLE = os.path.join(HERE, "cases", "model_params_example.txt")
SLOPE = 768.0


def linear_values(rth):
    """Linear VBE curves, 1 uW and 8 uW in QA, C_ptat 7.5 times C_vbe."""
    values = {f"vbe1_c{index}": 0.0 for index in range(4)}
    values.update({f"vbep_c{index}": 0.0 for index in range(4)})
    values.update(vbe1_c0=0.665, vbe1_c1=-0.133, vbep_c0=0.720, vbep_c1=-0.114,
                  power1_c0=1e-6, power1_c1=0.0, powerp_c0=8e-6, powerp_c1=0.0,
                  rth=rth, c_ptat=7.5e-13, c_vbe=1e-13)
    return values


def points(vbe_1, vbe_p, rises=None):
    found = {"current_1": 1e-6, "vbe_1": vbe_1, "current_p": 8e-6, "vbe_p": vbe_p}
    if rises:
        found.update(rise_1=rises[0], rise_p=rises[1])
    return found


GOOD_LOG = """selfheating: operating points with selft=0 at 1.2 V, 27.0 C
parameter file build/fit/model_params.txt, selft=1 attempt plain
vbe_1 = 0.665224694
delta_vbe = 0.0552820662
vbe_1_selft1 = 0.665214121
delta_vbe_selft1 = 0.0552136551
rise_p_k = 0.0650297773
model_rise_p_k = 0.0643705902
sim_shift_uv = -68.4111
model_shift_uv = -63.3
difference_uv = 5.1111
sim_shift_c = -0.2311
model_shift_c = -0.2140
difference_c = 0.0171
"""


def write_run(folder, corner, log, code="0"):
    (folder / f"{corner}.rc").write_text(code + "\n")
    if log is not None:
        path = folder / corner / "spec" / "selfheating" / corner / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(log)


def test_model_shift_has_a_known_answer():
    print("10000 K/W heats QA by 10 mK and 80 mK, which moves VBE_1 by -13.3 uV and delta VBE by -77.9 uV")
    values = linear_values(1e4)
    plain, heated = selfheating.model_points(values, 27.0)
    assert heated[0] - plain[0] == pytest.approx(-13.3e-6, rel=1e-6)
    assert heated[1] - plain[1] == pytest.approx(-77.9e-6, rel=1e-6)

    # Reading change, linearized by hand: A alpha (V d delta - delta dV) / (V + alpha delta)^2
    found = selfheating.figures(points(*plain, (0.01, 0.08)), points(*heated, (0.01, 0.08)),
                                values, 27.0, SLOPE)
    print(f"model shift {found['model_shift_uv']:.2f} uV, {found['model_shift_c']:.4f} C")
    assert found["alpha"] == pytest.approx(7.5)
    assert found["model_shift_uv"] == pytest.approx(-77.9, rel=1e-6)
    assert found["model_shift_c"] == pytest.approx(-0.2534, rel=5e-3)
    assert found["model_rise_1_k"] == pytest.approx(0.01)
    assert found["model_rise_p_k"] == pytest.approx(0.08)


def test_simulated_and_model_shifts_are_compared_both_ways():
    print("a simulated shift twice the model's leaves a difference of the model's size, in its sign")
    values = linear_values(1e4)
    plain = points(0.665, 0.720, (0.01, 0.08))
    heated = points(0.665 - 13.3e-6, 0.720 - 13.3e-6 - 2 * 77.9e-6, (0.01, 0.08))
    found = selfheating.figures(plain, heated, values, 27.0, SLOPE)
    assert found["sim_shift_uv"] == pytest.approx(-155.8, rel=1e-6)
    assert found["difference_uv"] == pytest.approx(77.9, rel=1e-6)
    assert found["sim_shift_c"] == pytest.approx(2 * found["model_shift_c"], rel=2e-2)
    assert found["difference_c"] == pytest.approx(-found["model_shift_c"], rel=2e-2)

    # Swap the roles of the two runs
    swapped = selfheating.figures(heated, plain, values, 27.0, SLOPE)
    assert swapped["sim_shift_uv"] == pytest.approx(155.8, rel=1e-6)
    assert swapped["sim_shift_c"] == pytest.approx(-found["sim_shift_c"], rel=1e-2)


def test_self_heating_lowers_vbe_delta_vbe_and_the_reading():
    print("QA runs hotter at p units, so delta VBE falls and so does the reading")
    values = evaluate.read_params(EXAMPLE)
    assert values["rth"] > 0
    for celsius in (-40.0, 27.0, 125.0):
        plain, heated = selfheating.model_points(values, celsius)
        assert heated[0] < plain[0]
        assert heated[1] < plain[1]
        assert selfheating.shift_celsius(plain, heated, 7.5, SLOPE) < 0
    assert selfheating.model_points(dict(values, rth=0.0), 27.0)[1] == \
        selfheating.model_points(dict(values, rth=0.0), 27.0)[0]


def test_point_check_rejects_missing_and_wrong_figures():
    print("a missing, non-finite or off-range simulator figure fails the run")
    selfheating.check_point("good", points(0.665, 0.720, (0.0075, 0.065)))
    missing = points(0.665, 0.720)
    del missing["vbe_p"]
    with pytest.raises(selfheating.SelfHeatingError, match="no figure vbe_p"):
        selfheating.check_point("missing", missing)
    with pytest.raises(selfheating.SelfHeatingError, match="not finite"):
        selfheating.check_point("nan", points(float("nan"), 0.720))
    with pytest.raises(Exception, match="ratio"):
        selfheating.check_point("ratio", dict(points(0.665, 0.720), current_p=2e-6))
    with pytest.raises(selfheating.SelfHeatingError, match="junction rise"):
        selfheating.check_point("cold", points(0.665, 0.720, (0.0, 0.065)))


def test_only_qa_is_heated():
    print("selft=1 goes on hs_frontend's XQA and on no other device")
    netlist = (".subckt hs_bias vdd vss\nXQA a b vss vss npn13G2 Nx=1 selft=0\n.ends\n"
               ".subckt hs_frontend vdd vss vbe\nXQB vbe vbe vss vss npn13G2 Nx=1 selft=0\n"
               "XQA vbe vbe VSS VSS npn13G2 Nx=1 selft=0\n.ends\n")
    heated = selfheating.heated_netlist(netlist)
    assert heated.count("selft=1") == 1
    assert "XQA vbe vbe VSS VSS npn13G2 Nx=1 selft=1" in heated
    assert "XQB vbe vbe vss vss npn13G2 Nx=1 selft=0" in heated
    with pytest.raises(selfheating.SelfHeatingError):
        selfheating.heated_netlist(netlist.replace("Nx=1 selft=0\n.ends\n", "Nx=1\n.ends\n"))
    with pytest.raises(selfheating.SelfHeatingError):
        selfheating.heated_netlist(".subckt hs_frontend a\nR1 a 0 1\n.ends\n")


def test_deck_probes_the_thermal_node_only_when_heated():
    print("the heated deck prints QA's junction rise at both points")
    assert "rise_1" not in selfheating.point_deck(1.2, False)
    deck = selfheating.point_deck(1.2, True, ".option method=gear")
    assert "print rise_1" in deck and "print rise_p" in deck
    assert deck.index("alter vsa dc = 1.2") < deck.index("print rise_p")


def test_collect_keeps_failed_runs_in_the_table(tmp_path):
    print("a good run is tabulated, a failed, garbled or short one stays in the table as failed")
    write_run(tmp_path, "tt", GOOD_LOG)
    write_run(tmp_path, "slow_cold", "selfheating: selft=1 did not converge\n", code="1")
    write_run(tmp_path, "fast_hot", GOOD_LOG.replace("model_shift_c = -0.2140", "model_shift_c = -0.21.40"))
    write_run(tmp_path, "short", GOOD_LOG.replace("difference_c = 0.0171\n", ""))
    write_run(tmp_path, "absent", None)
    rst = tmp_path / "table.rst"
    failed = selfheating.collect(tmp_path, rst, ["tt", "slow_cold", "fast_hot", "short", "absent", "none"])
    text = rst.read_text()
    print(text)
    assert failed == 5
    assert text.startswith(".. Generated by model/selfheating.py")
    assert "     - 65.03" in text and "     - -68.4" in text and "     - +0.0171" in text
    assert "failed, exit code 1" in text
    assert "unparsed figure: model_shift_c = -0.21.40" in text
    assert "failed, no figure difference_c" in text
    assert "failed, no log" in text
    assert "failed, exit code missing" in text


def test_read_figures_rejects_garbled_values(tmp_path):
    print("a figure that is not a finite number fails")
    log = tmp_path / "command.log"
    log.write_text("sim_shift_uv = nan\n")
    with pytest.raises(selfheating.SelfHeatingError, match="not finite"):
        selfheating.read_figures(log)
    log.write_text("sim_shift_uv = 12uV\n")
    with pytest.raises(selfheating.SelfHeatingError, match="unparsed"):
        selfheating.read_figures(log)


def test_missing_or_bad_transfer_fails(tmp_path):
    print("the datasheet's A must be there and positive")
    assert selfheating.read_slope(selfheating.TRANSFER) > 0
    with pytest.raises(selfheating.SelfHeatingError):
        selfheating.read_slope(tmp_path / "none.json")
    path = tmp_path / "transfer.json"
    path.write_text(json.dumps({"a_c": -767.9}))
    with pytest.raises(selfheating.SelfHeatingError):
        selfheating.read_slope(path)
    path.write_text(json.dumps({"b_c": 1.0}))
    with pytest.raises(selfheating.SelfHeatingError):
        selfheating.read_slope(path)
