# Tests of the hatsense real-number model

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import evaluate  # noqa: E402

EXAMPLE = os.path.join(HERE, "cases", "model_params_example.txt")
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
HUGE_GAIN = 1e12


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def variant(folder, name, **changes):
    """Copy of the example parameter file with some values changed."""
    values = evaluate.read_params(EXAMPLE)
    values.update(changes)
    path = folder / f"{name}.txt"
    evaluate.write_params(values, path, note="Variant of the example parameter file for a test")
    return path


def expected_mu(params, temperature, trim=32):
    """Density of an ideal modulator from the parameter file, with self-heating."""
    p, vbe_1, delta = operating_point(params, temperature, trim)
    alpha = p["c_ptat"] / p["c_vbe"]
    return alpha * delta / (vbe_1 + alpha * delta)


def model_mu(params, folder, temperatures, trim=32, noise_scale=0.0, seed=1):
    runs = evaluate.run_conversions(params, folder, temperatures, trim=trim,
                                    noise_scale=noise_scale, seed=seed)
    return np.array([r["corrected"] for r in runs]) / 4096


def test_ideal_density_matches_parameter_file(folder):
    ideal = variant(folder, "ideal", ota_gain=HUGE_GAIN)
    temperatures = [-40.0, 27.0, 125.0]
    for trim in (8, 32, 56):
        mu = model_mu(ideal, folder, temperatures, trim=trim)
        for temperature, value in zip(temperatures, mu):
            expected = expected_mu(ideal, temperature, trim)
            print(f"ideal density at {temperature:g} C code {trim}: {value:.6f}, expected {expected:.6f}")
            assert value == pytest.approx(expected, abs=1e-5)


def test_self_heating_lowers_density(folder):
    cool = variant(folder, "no_heating", ota_gain=HUGE_GAIN, rth=0.0)
    warm = variant(folder, "heating", ota_gain=HUGE_GAIN)
    shift = model_mu(warm, folder, [125.0])[0] - model_mu(cool, folder, [125.0])[0]
    expected = expected_mu(warm, 125.0) - expected_mu(cool, 125.0)
    print(f"self-heating moves the density by {shift:.3e}, expected {expected:.3e}")
    assert expected < 0
    assert shift == pytest.approx(expected, rel=0.05)


def test_smaller_c_ptat_lowers_density(folder):
    smaller = variant(folder, "small_ptat", ota_gain=HUGE_GAIN, c_ptat=700e-15)
    nominal = variant(folder, "ideal", ota_gain=HUGE_GAIN)
    shift = model_mu(smaller, folder, [27.0])[0] - model_mu(nominal, folder, [27.0])[0]
    expected = expected_mu(smaller, 27.0) - expected_mu(nominal, 27.0)
    print(f"one unit less of C_ptat moves the density by {shift:.5f}, expected {expected:.5f}")
    assert expected < -0.01
    assert shift == pytest.approx(expected, rel=0.01)


def test_higher_trim_code_lowers_density(folder):
    mu = model_mu(EXAMPLE, folder, [27.0], trim=33)[0] - model_mu(EXAMPLE, folder, [27.0], trim=32)[0]
    expected = expected_mu(EXAMPLE, 27.0, 33) - expected_mu(EXAMPLE, 27.0, 32)
    print(f"code 33 moves the density by {mu:.3e}, expected {expected:.3e}")
    assert expected < 0
    assert mu == pytest.approx(expected, rel=0.05)


def operating_point(params, temperature, trim=32):
    """VBE_1 and delta VBE of the parameter file, with self-heating and trim."""
    p = evaluate.read_params(params)
    kelvin = temperature + 273.15
    t_ambient = (kelvin - 300.15) / 100

    def vbe(prefix, power_prefix):
        tj = kelvin + p["rth"] * (p[f"{power_prefix}_c0"] + p[f"{power_prefix}_c1"] * t_ambient)
        t = (tj - 300.15) / 100
        cubic = sum(p[f"{prefix}_c{i}"] * t ** i for i in range(4))
        return cubic + p["ideality"] * BOLTZMANN_OVER_CHARGE * tj * math.log(p[f"trim_scale_{trim:02d}"])

    vbe_1 = vbe("vbe1", "power1")
    return p, vbe_1, vbe("vbep", "powerp") - vbe_1


def reference_record(params, temperature, chop_cycle=100, trim=32):
    """The architecture's cycle equation stepped in Python with the record's stimulus."""
    p, vbe_1, delta = operating_point(params, temperature, trim)
    c_int, gain = p["c_int"], p["ota_gain"]
    v, bs, chop_previous, bits = 0.0, 0, 0, ""
    for cycle in range(204):
        bs = int(v > p["quant_offset"]) ^ chop_previous
        chop = int(cycle >= 4 + chop_cycle)
        if cycle <= 4:
            v = 0.0
        if chop != chop_previous:
            v = -v + p["swap_offset"]
        chop_previous = chop
        c = -1.0 if chop else 1.0
        c_s = p["c_vbe"] if bs else p["c_ptat"]
        g_s = 1 - c_s / (c_int * gain)
        h_s = 1 - (c_int + c_s + p["c_par"]) / (c_int * gain)
        v = g_s * v + h_s * (c * (1 - bs) * p["c_ptat"] / c_int * delta
                             - c * bs * p["c_vbe"] / c_int * vbe_1
                             + c_s / c_int * p["ota_offset"]) \
            + p[f"delta_{bs}{chop}"] + (p["reset_offset"] if cycle <= 4 else 0.0)
        if cycle >= 4:
            bits += str(bs)
    return bits, v


def test_record_follows_cycle_equation(folder):
    rough = variant(folder, "rough", ota_gain=300.0, ota_offset=-3e-3, quant_offset=5e-3,
                    c_par=150e-15, delta_00=1.5e-3, delta_01=-0.7e-3, delta_10=0.4e-3,
                    delta_11=-2.2e-3, swap_offset=3.1e-3, reset_offset=-1.3e-3)
    for params in (EXAMPLE, rough):
        for temperature, chop_cycle in ((-40.0, 100), (27.0, 200), (125.0, 100)):
            bits, v = reference_record(params, temperature, chop_cycle)
            result = evaluate.record(params, temperature, folder, chop_cycle=chop_cycle)
            print(f"{os.path.basename(params)} at {temperature:g} C: model v {result['v']:.6e}, "
                  f"reference {v:.6e}")
            assert result["bits"] == bits
            assert result["v"] == pytest.approx(v, rel=1e-6, abs=1e-9)


def test_finite_gain_attenuation_and_leak(folder):
    ideal = variant(folder, "ideal", ota_gain=HUGE_GAIN)
    low_gain = variant(folder, "low_gain", ota_gain=300.0)
    ideal_mu = model_mu(ideal, folder, [27.0])[0]
    low_mu = model_mu(low_gain, folder, [27.0])[0]
    print(f"gain 300 moves the density from {ideal_mu:.6f} to {low_mu:.6f}")
    assert ideal_mu == pytest.approx(expected_mu(ideal, 27.0), abs=1e-6)
    assert 1e-5 < ideal_mu - low_mu < 1e-3


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 125.0])
def test_record_residue_matches_long_run(folder, temperature):
    mu = model_mu(EXAMPLE, folder, [temperature])[0]
    gaps = []
    for chop_cycle in (100, 200):
        result = evaluate.record(EXAMPLE, temperature, folder, chop_cycle=chop_cycle)
        gaps.append(result["count"] - result["corrected"])
        print(f"record at {temperature:g} C, chop at {chop_cycle}: count {result['count']}, "
              f"corrected {result['corrected']:.4f}, 200 mu {200 * mu:.4f}")
        assert result["chop"] == (1 if chop_cycle < 200 else 0)
        assert result["corrected"] == pytest.approx(200 * mu, abs=0.01)
    assert max(abs(g) for g in gaps) > 0.02


def test_record_residue_teeth(folder):
    result = evaluate.record(EXAMPLE, 27.0, folder)
    mu = model_mu(EXAMPLE, folder, [27.0])[0]
    wrong = result["count"] + (result["corrected"] - result["count"]) * -1
    print(f"corrected {result['corrected']:.4f}, with the residue sign swapped {wrong:.4f}")
    assert abs(wrong - 200 * mu) > 0.2


def test_chop_cancels_ota_offset(folder):
    shifts = {}
    for offset in (3e-3, -3e-3):
        shifted = variant(folder, f"ota_offset_{offset:+g}", ota_offset=offset)
        for chop_cycle in (100, 200):
            shifts[offset, chop_cycle] = (
                evaluate.record(shifted, 27.0, folder, chop_cycle=chop_cycle)["corrected"]
                - evaluate.record(EXAMPLE, 27.0, folder, chop_cycle=chop_cycle)["corrected"])
        shifts[offset, "fine"] = model_mu(shifted, folder, [27.0])[0] - model_mu(EXAMPLE, folder, [27.0])[0]
        print(f"OTA offset {offset * 1e3:+g} mV: record moves by {shifts[offset, 100]:.4f} count "
              f"chopped, {shifts[offset, 200]:.4f} unchopped, fine density by {shifts[offset, 'fine']:.3e}")

    # Unchopped, the offset acts as an input of its own sign
    p, vbe_1, delta = operating_point(EXAMPLE, 27.0)
    mu = expected_mu(EXAMPLE, 27.0)
    step = (p["c_ptat"] * delta + p["c_vbe"] * vbe_1) / p["c_int"]
    mean_charge = (mu * p["c_vbe"] + (1 - mu) * p["c_ptat"]) / p["c_int"] * 3e-3
    assert shifts[3e-3, 200] == pytest.approx(200 * mean_charge / step, rel=0.1)
    assert shifts[-3e-3, 200] == pytest.approx(-200 * mean_charge / step, rel=0.1)

    # Chopped, what is left is even in the offset: the halves differ in density
    # by twice the offset's share, and the offset charge of a one differs from a zero's
    residual = -(p["c_ptat"] - p["c_vbe"]) / p["c_int"] * 3e-3 * mean_charge / step ** 2
    for offset in (3e-3, -3e-3):
        assert abs(shifts[offset, 100]) < 0.1
        assert shifts[offset, "fine"] == pytest.approx(residual, rel=0.15)


def test_quantizer_offset_moves_bits_not_reading(folder):
    offset = variant(folder, "quant_offset", quant_offset=20e-3)
    shifted = evaluate.record(offset, 27.0, folder)
    nominal = evaluate.record(EXAMPLE, 27.0, folder)
    print(f"20 mV quantizer offset: corrected {shifted['corrected']:.4f} against {nominal['corrected']:.4f}")
    assert shifted["bits"] != nominal["bits"]
    assert shifted["corrected"] == pytest.approx(nominal["corrected"], abs=0.01)


def test_noise_scales_with_sigma(folder):
    ideal = variant(folder, "ideal", ota_gain=HUGE_GAIN)
    quiet = model_mu(ideal, folder, [27.0])[0]
    seeds = range(1, 11)
    single = np.array([model_mu(ideal, folder, [27.0], noise_scale=1.0, seed=s)[0] for s in seeds]) - quiet
    double = np.array([model_mu(ideal, folder, [27.0], noise_scale=2.0, seed=s)[0] for s in seeds]) - quiet
    counts = np.std(single * 4096, ddof=1)
    print(f"noise over a fine conversion: {counts:.4f} count rms")
    assert np.allclose(double, 2 * single, rtol=1e-5, atol=1e-12)
    assert len(set(np.round(single * 4096, 9))) == len(seeds)
    # 200 uV over 4096 cycles against a residue step near 0.18 V
    assert 0.035 < counts < 0.11


def test_noise_off_is_repeatable(folder):
    first = model_mu(EXAMPLE, folder, [27.0], seed=1)[0]
    second = model_mu(EXAMPLE, folder, [27.0], seed=7)[0]
    assert first == second


def test_decimator_lengths_and_codes(folder):
    fine = evaluate.run_conversions(EXAMPLE, folder, [27.0, 85.0], noise_scale=0.0)
    coarse = evaluate.run_conversions(EXAMPLE, folder, [27.0, 85.0], fine=False, noise_scale=0.0)
    for f, c in zip(fine, coarse):
        print(f"{f['temperature']:g} C: fine code {f['code']} in {f['cycles']} cycles, "
              f"coarse code {c['code']} in {c['cycles']} cycles")
        assert f["cycles"] == 4096 and c["cycles"] == 512
        assert c["code"] % 8 == 0 and c["ones"] * 8 == c["code"]
        assert abs(c["corrected"] - f["corrected"]) < 8
        assert abs(c["code"] - f["code"]) <= 16


def write_lines(folder, name, lines):
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def broken_files(folder):
    text = open(EXAMPLE).read().splitlines()
    without = [line for line in text if not line.startswith("c_par ")]
    yield "missing key", write_lines(folder, "missing_key.txt", without)
    yield "unknown key", write_lines(folder, "unknown_key.txt", text + ["c_extra 1e-15"])
    yield "duplicate key", write_lines(folder, "duplicate_key.txt", text + ["c_par 60e-15"])
    yield "two corners", write_lines(folder, "two_corners.txt", text + ["corner other"])
    yield "extra field", write_lines(folder, "extra_field.txt", without + ["c_par 60e-15 fF"])
    for index, garbled in enumerate(["60e-15x", "abc", "1e", "--1", "6,0e-14", "nan"]):
        yield f"garbled {garbled}", write_lines(folder, f"garbled_{index}.txt",
                                                without + [f"c_par {garbled}"])


def test_broken_parameter_files_fail(folder):
    cases = list(broken_files(folder)) + [("missing file", folder / "absent.txt")]
    for label, path in cases:
        print(f"parameter file with {label}")
        with pytest.raises(evaluate.ModelError):
            evaluate.read_params(path)
        with pytest.raises(evaluate.ModelError, match="hatsense_model|vvp failed"):
            evaluate.run_conversions(path, folder, [27.0], noise_scale=0.0)


@pytest.mark.parametrize("plusargs", [
    {"temps": "27,,30"}, {"temps": "27,warm"}, {"trim": 64}, {"range": 2}, {"count": 0},
])
def test_bad_testbench_arguments_fail(folder, plusargs):
    print(f"testbench arguments {plusargs}")
    with pytest.raises(evaluate.ModelError, match="model_tb"):
        evaluate.run_testbench(EXAMPLE, folder, plusargs)
