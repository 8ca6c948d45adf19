# Tests of the trim step figures

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import trim_steps  # noqa: E402

UNIT = 1e-6


def law(step=1.025):
    return UNIT * step ** (np.arange(64) - 32)


def test_exact_law():
    print("an exact law has 2.5 % steps and no deviation")
    values = trim_steps.figures(law())
    assert values["step_max_pct"] == pytest.approx(2.5, abs=1e-9)
    assert values["step_min_pct"] == pytest.approx(2.5, abs=1e-9)
    assert values["law_deviation_pct"] == pytest.approx(0.0, abs=1e-9)


def test_double_step_law():
    print("a law of 5 % steps deviates by (1.05 / 1.025)^31 - 1 at code 63")
    values = trim_steps.figures(law(1.05))
    assert values["step_max_pct"] == pytest.approx(5.0, abs=1e-9)
    assert values["law_deviation_pct"] == pytest.approx(100 * ((1.05 / 1.025) ** 31 - 1), rel=1e-9)


def test_falling_law_gives_negative_steps():
    print("a falling law gives negative steps")
    values = trim_steps.figures(law()[::-1])
    assert values["step_max_pct"] < 0
    assert values["step_min_pct"] == pytest.approx(100 * (1 / 1.025 - 1), abs=1e-9)


@pytest.mark.parametrize("code", [5, 40])
def test_one_bad_step_in_either_half(code):
    print(f"a 4 % step at code {code} and a 1 % step at code {code + 10}")
    currents = law()
    currents[code:] *= 1.04 / 1.025
    currents[code + 10:] *= 1.01 / 1.025
    values = trim_steps.figures(currents)
    assert values["step_max_pct"] == pytest.approx(4.0, abs=1e-9)
    assert values["step_min_pct"] == pytest.approx(1.0, abs=1e-9)
    assert values["worst_step_code"] == code


def test_large_step_after_small_one():
    print("the worst step is found when the small step comes first")
    currents = law()
    currents[10:] *= 1.01 / 1.025
    currents[20:] *= 1.04 / 1.025
    values = trim_steps.figures(currents)
    assert values["step_max_pct"] == pytest.approx(4.0, abs=1e-9)
    assert values["step_min_pct"] == pytest.approx(1.0, abs=1e-9)


def test_dead_bias_fails():
    print("a unit current of 1 nA means a bias that did not start")
    with pytest.raises(trim_steps.TrimError):
        trim_steps.figures(law() * 1e-3)


def test_short_or_garbled_table_fails():
    print("63 codes or a nan fail")
    with pytest.raises(trim_steps.TrimError):
        trim_steps.figures(law()[:63])
    currents = law()
    currents[7] = np.nan
    with pytest.raises(trim_steps.TrimError):
        trim_steps.figures(currents)


def test_read_currents():
    print("a log with all 64 codes reads back in order")
    text = "\n".join(f"current_{code:02d} = {value:.10e}" for code, value in enumerate(law()))
    assert np.allclose(trim_steps.read_currents(text), law(), rtol=1e-9)


def test_missing_code_fails():
    print("a log without code 17 fails")
    text = "\n".join(f"current_{code:02d} = {value:.10e}" for code, value in enumerate(law()) if code != 17)
    with pytest.raises(trim_steps.TrimError, match="17"):
        trim_steps.read_currents(text)


def test_garbled_value_and_failure_lines_fail():
    print("an unparsed value or a singular matrix fails")
    lines = [f"current_{code:02d} = {value:.10e}" for code, value in enumerate(law())]
    with pytest.raises(trim_steps.TrimError):
        trim_steps.read_currents("\n".join(lines[:5] + ["current_05 = 1.2e-0x"] + lines[6:]))
    with pytest.raises(trim_steps.TrimError):
        trim_steps.read_currents("\n".join(lines + ["Warning: singular matrix:  check node x"]))


def test_header_vdd(tmp_path):
    print("the supply comes from the header, and a header without it fails")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.08\n")
    assert trim_steps.header_vdd(str(header)) == pytest.approx(1.08)
    header.write_text(".temp 27\n")
    with pytest.raises(trim_steps.TrimError):
        trim_steps.header_vdd(str(header))
