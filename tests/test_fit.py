# Tests of the model fit

import math
import os
import stat
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import blocks  # noqa: E402
import fit  # noqa: E402

# one 5 um x 5 um cap_cmim of the test kit: 1.5 fF/um^2 and 0.04 fF/um
UNIT = 1.5e-15 * 25 + 40e-18 * 20


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def header(section="cap_typ"):
    return f".lib {os.path.join(CASES, 'fit_kit', 'cornerCAP.lib')} {section}\n.temp 27\n.param vdd=1.2\n"


# Fits

def test_cubic_on_known_curve():
    print("a cubic in t comes back with its own coefficients")
    t = np.linspace(-0.67, 0.98, 10)
    known = np.array([0.665, -0.133, -0.004, 0.001])
    values = known[0] + known[1] * t + known[2] * t ** 2 + known[3] * t ** 3
    coefficients, residual = fit.polynomial(t, values, 3)
    assert np.allclose(coefficients, known, rtol=1e-9, atol=1e-12)
    assert residual < 1e-12
    slope, _ = fit.polynomial(t, 2e-6 - 5e-7 * t, 1)
    assert slope[0] == pytest.approx(2e-6) and slope[1] == pytest.approx(-5e-7)


def test_cubic_needs_enough_points():
    print("three points cannot carry a cubic")
    with pytest.raises(fit.FitError):
        fit.polynomial([0.0, 0.1, 0.2], [0.7, 0.69, 0.68], 3)


def test_junction_temperature():
    print("Tj is the ambient plus rth times power, normalized to 300.15 K and 100 K")
    assert fit.junction_t(27.0, 0.0, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert fit.junction_t(127.0, 0.0, 0.0) == pytest.approx(1.0)
    assert fit.junction_t(27.0, 1e-3, 1e4) == pytest.approx(0.1)
    assert fit.junction_t(-73.0, 1e-3, 1e4) == pytest.approx(-0.9)


def test_ideality_from_trim_sweep():
    print("the slope of VBE against ln I gives n")
    current = np.linspace(0.45e-6, 2.1e-6, 64)
    thermal = fit.BOLTZMANN * 300.15 / fit.CHARGE
    vbe = 0.6 + 1.02 * thermal * np.log(current / 1e-6)
    assert fit.ideality(vbe, current) == pytest.approx(1.02, rel=1e-9)
    assert fit.ideality(vbe[::-1], current[::-1]) == pytest.approx(1.02, rel=1e-9)


# Thermal resistance

def test_rth_expression_on_card():
    print("rth = selft*2000*(4/Nx)**0.5 of the test card at three instances")
    card = read("fit_npn_card.lib")
    assert blocks.rth_npn13g2(card, {}) == pytest.approx(4000.0)
    assert blocks.rth_npn13g2(card, {"Nx": "4"}) == pytest.approx(2000.0)
    assert blocks.rth_npn13g2(card, {"nx": "1", "selft": "0"}) == 0.0


def test_rth_unknown_parameter_fails():
    print("an instance parameter the card does not have fails")
    with pytest.raises(ValueError):
        blocks.rth_npn13g2(read("fit_npn_card.lib"), {"nxx": "2"})


def test_rth_card_without_subcircuit_fails():
    print("a card without npn13G2 fails")
    with pytest.raises(ValueError):
        blocks.rth_npn13g2("* nokit\n.subckt other a b\n.ends other\n", {})


def test_instance_parameters():
    print("QA's Nx and selft are read from its instance line")
    block = blocks.subcircuit(".subckt hs_frontend a b\nXQA vbe vbe VSS VSS npn13G2 Nx=1 selft=0\n.ends\n",
                              "hs_frontend")
    assert blocks.instance(block, "XQA") == {"nx": "1", "selft": "0"}


# Capacitors

def test_cmim_coefficients_from_kit_files():
    print("area and perimeter terms come from the header's corner section")
    typical = blocks.cmim_coefficients(header())
    assert typical["area"] == pytest.approx(1.5e-15 / 1e-12)
    assert typical["perimeter"] == pytest.approx(40e-18 / 1e-6)
    worst = blocks.cmim_coefficients(header("cap_wcs"))
    assert worst["area"] == pytest.approx(2 * typical["area"])


def test_scnet_capacitors():
    print("2, 3 and 2 units of 38.3 fF")
    values = blocks.scnet_capacitors(read("fit_scnet.spice"), blocks.cmim_coefficients(header()))
    assert values["c_vbe"] == pytest.approx(2 * UNIT, rel=1e-9)
    assert values["c_ptat"] == pytest.approx(3 * UNIT, rel=1e-9)
    assert values["c_int"] == pytest.approx(2 * UNIT, rel=1e-9)


def test_scnet_doubled_capacitor_caught():
    print("a capacitor of twice the width reads as twice its area")
    text = read("fit_scnet.spice").replace("XCI2 int_a int_b cap_cmim w=5u", "XCI2 int_a int_b cap_cmim w=10u")
    values = blocks.scnet_capacitors(text, blocks.cmim_coefficients(header()))
    assert values["c_int"] == pytest.approx(UNIT + 1.5e-15 * 50 + 40e-18 * 30, rel=1e-9)
    assert values["c_int"] / values["c_vbe"] > 1.45


def test_scnet_missing_ptat_unit():
    print("a missing XCP instance lowers C_ptat by exactly one unit")
    coefficients = blocks.cmim_coefficients(header())
    full = blocks.scnet_capacitors(read("fit_scnet.spice"), coefficients)
    text = "\n".join(line for line in read("fit_scnet.spice").splitlines() if not line.startswith("XCP3"))
    short = blocks.scnet_capacitors(text, coefficients)
    assert full["c_ptat"] - short["c_ptat"] == pytest.approx(UNIT, rel=1e-9)
    assert short["c_vbe"] == full["c_vbe"] and short["c_int"] == full["c_int"]


def test_scnet_without_integrator_capacitor_fails():
    print("no XCI instance at all fails")
    text = "\n".join(line for line in read("fit_scnet.spice").splitlines() if not line.startswith("XCI"))
    with pytest.raises(ValueError):
        blocks.scnet_capacitors(text, blocks.cmim_coefficients(header()))


def test_capacitor_temperature_terms():
    print("TC1 of 1e-3 adds 10 % at 127 C")
    coefficients = blocks.cmim_coefficients(header())
    hot = blocks.cmim_capacitance(5e-6, 5e-6, coefficients, 127.0)
    assert hot == pytest.approx(1.1 * UNIT, rel=1e-9)


def test_header_values():
    print("the supply and the temperature are read from the header, once each")
    assert blocks.header_value(header(), "vdd") == pytest.approx(1.2)
    assert blocks.header_value(header(), "temp") == pytest.approx(27.0)
    with pytest.raises(ValueError):
        blocks.header_value(header() + ".temp 40\n", "temp")


def test_wire_load():
    print("the estimated wire loads on a node of the macro add up")
    text = ".subckt hatsense VDD VSS\ncw_vinv vinv VSS 5f\ncw_vinvsw v_inv VSS 5f\ncx vinv VSS 2f\n.ends hatsense\n"
    assert blocks.wire_load(text, "vinv") == pytest.approx(7e-15)
    with pytest.raises(ValueError):
        blocks.wire_load(text, "vbe")


# Noise

def test_band_power_of_white_noise():
    print("10 nV/sqrt(Hz) from 1 kHz to 1 MHz is 10 nV times sqrt(999 kHz)")
    frequency = np.logspace(0, 9, 181)
    density = np.full(frequency.shape, 10e-9)
    power = fit.band_power(frequency, density, 1e3, 1e6)
    assert power == pytest.approx(1e-16 * 999e3, rel=1e-9)


def test_sampled_noise_of_single_pole():
    print("a flat spectrum over 1/(4 tau) gives the integral of its single-pole roll-off")
    frequency = np.logspace(0, 12, 2401)
    tau = 10e-9
    white = np.full(frequency.shape, 20e-9)
    rolled = white / np.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)
    flat = fit.sampled_noise(frequency, white, tau, start=1.0)
    whole = fit.band_power(frequency, rolled, 1.0, 1e12)
    assert flat == pytest.approx(4e-16 / (4 * tau), rel=1e-3)
    assert whole == pytest.approx(flat, rel=2e-3)


def test_difference_of_two_samples():
    print("two samples of white noise far apart add, of slow noise cancel")
    frequency = np.logspace(0, 10, 4001)
    wide = fit.difference_power(frequency, np.full(frequency.shape, 1e-8), 0.5e-6, 1.0, 1e10)
    assert wide == pytest.approx(2 * 1e-16 * 1e10, rel=1e-3)
    slow = np.where(frequency < 1e4, 1e-6, 0.0)
    assert fit.difference_power(frequency, slow, 0.5e-6, 1.0, 1e10) < 1e-3 * fit.band_power(
        frequency, slow, 1.0, 1e10)


def test_band_outside_spectrum_fails():
    print("a band past the end of the spectrum fails")
    frequency = np.logspace(3, 6, 61)
    with pytest.raises(fit.FitError):
        fit.band_power(frequency, np.ones(61), 1e3, 1e7)


def test_output_noise_referral():
    print("kT/C of two samples on C_ptat at vint is 2 kT C_ptat / C_int^2")
    capacitors = {"c_vbe": 0.1e-12, "c_ptat": 0.75e-12, "c_int": 0.6e-12, "c_par": 0.05e-12}
    cycles = fit.output_noise(capacitors, {1: 0.0, "p": 0.0}, 0.0, 0.0, 27.0)
    kt = fit.BOLTZMANN * 300.15
    assert cycles[0]["switches"] == pytest.approx(2 * kt * 0.75e-12 / 0.36e-24)
    cycles = fit.output_noise(capacitors, {1: 1e-8, "p": 3e-8}, 1e-8, 2e-8, 27.0)
    assert cycles[0]["frontend"] == pytest.approx(4e-8 * 1.25 ** 2)
    assert cycles[1]["frontend"] == pytest.approx(1e-8 / 36)
    assert cycles[0]["ota"] == pytest.approx(1e-8 * (1.4 / 0.6) ** 2)
    assert cycles[0]["reference"] == pytest.approx(2e-8 * 1.25 ** 2)
    assert cycles[1]["reference"] == pytest.approx(2e-8 / 36)


# Simulation output

def test_log_figures():
    print("figures are read from print lines and a clean log passes")
    figures = blocks.check_log("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                               "vbe_1 = 7.5227020000e-01\ncurrent_1 = 7.9e-07\n", 27.0)
    assert figures == {"vbe_1": pytest.approx(0.7522702), "current_1": pytest.approx(7.9e-7)}


@pytest.mark.parametrize("text", [
    "Doing analysis at TEMP = 27.000000\nvbe_1 = nan\n",
    "Doing analysis at TEMP = 27.000000\nvbe_1 = 0.75x2\n",
    "Doing analysis at TEMP = 27.000000\nError: no such vector vbe\n",
    "Doing analysis at TEMP = 27.000000\ndoAnalyses: TRAN:  Timestep too small; time = 1e-05\n",
    "Doing analysis at TEMP = -40.000000\nvbe_1 = 0.75\n",
    "vbe_1 = 0.75\n",
])
def test_bad_log_fails(text):
    print(f"a garbled or failed log raises: {text.splitlines()[-1]}")
    with pytest.raises(blocks.SimulationError):
        blocks.check_log(text, 27.0)


def fake_ngspice(folder, text, code=0):
    """An ngspice on PATH that prints text and exits with code."""
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}EOF\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(folder)


def environment(tmp_path, bin_folder):
    return {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "PDK_ROOT": "/pdk",
            "SPICE_USERINIT_DIR": str(tmp_path), "PATH": bin_folder + os.pathsep + os.environ["PATH"]}


def test_run_reads_figures(tmp_path, monkeypatch):
    print("a run returns its figures when every one is there")
    bin_folder = fake_ngspice(tmp_path, "Doing analysis at TEMP = 27.000000\nota_gain = 2814.1\n")
    monkeypatch.setenv("PATH", bin_folder + os.pathsep + os.environ["PATH"])
    figures = blocks.run(str(tmp_path / "work"), "ota", "* deck\n", environment(tmp_path, bin_folder),
                         ["ota_gain"], 27.0)
    assert figures["ota_gain"] == pytest.approx(2814.1)


def test_run_missing_figure_fails(tmp_path, monkeypatch):
    print("a run that lacks a required figure raises")
    bin_folder = fake_ngspice(tmp_path, "Doing analysis at TEMP = 27.000000\ncrossover = 5e6\n")
    monkeypatch.setenv("PATH", bin_folder + os.pathsep + os.environ["PATH"])
    with pytest.raises(blocks.SimulationError):
        blocks.run(str(tmp_path / "work"), "ota", "* deck\n", environment(tmp_path, bin_folder),
                   ["ota_gain", "crossover"], 27.0)


def test_run_exit_code_fails(tmp_path, monkeypatch):
    print("a run that exits non-zero raises")
    bin_folder = fake_ngspice(tmp_path, "Doing analysis at TEMP = 27.000000\nota_gain = 2814.1\n", 1)
    monkeypatch.setenv("PATH", bin_folder + os.pathsep + os.environ["PATH"])
    with pytest.raises(blocks.SimulationError):
        blocks.run(str(tmp_path / "work"), "ota", "* deck\n", environment(tmp_path, bin_folder),
                   ["ota_gain"], 27.0)


def test_run_without_models_fails(tmp_path):
    print("a run without SPICE_USERINIT_DIR would miss the kit's models and raises")
    with pytest.raises(blocks.SimulationError):
        blocks.run(str(tmp_path), "ota", "* deck\n", {"PATH": os.environ["PATH"]}, [], None)


def test_garbled_spectrum_fails(tmp_path):
    print("a short or garbled spectrum file raises, a missing one too")
    short = tmp_path / "short.txt"
    short.write_text("1e3 1e-8\n2e3 1e-8\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(f"{1e3 * (index + 1)} 1e-8\n" for index in range(20)) + "3e4 x\n")
    for path in (short, garbled, tmp_path / "none.txt"):
        with pytest.raises(blocks.SimulationError):
            blocks.read_spectrum(str(path))


# Parameter file

def values():
    table = {key: 1.0 for key in fit.KEYS}
    table["quant_offset"] = 0.0
    return table


def notes():
    table = {key: "x" for key in ("runs", "residuals", "cpar", "noise", "parts", "sources", "quiet")}
    table["rth"] = ("x", "y")
    return table


def test_parameter_file_has_every_key_once(tmp_path):
    print("the file holds each key once, the corner, and the estimate label")
    path = tmp_path / "params.txt"
    fit.write_parameters(str(path), "tt", values(), notes(), 1.2)
    lines = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    keys = [words[0] for words in lines]
    assert keys == ["corner"] + fit.KEYS
    assert all(len(words) == 2 for words in lines)
    assert "Estimate" in path.read_text()


def test_parameter_file_missing_or_extra_key_fails(tmp_path):
    print("a missing, an unknown or a non-finite value fails")
    table = values()
    del table["c_par"]
    with pytest.raises(fit.FitError):
        fit.write_parameters(str(tmp_path / "a.txt"), "tt", table, notes(), 1.2)
    table = values()
    table["c_extra"] = 1.0
    with pytest.raises(fit.FitError):
        fit.write_parameters(str(tmp_path / "b.txt"), "tt", table, notes(), 1.2)
    table = values()
    table["ota_gain"] = float("nan")
    with pytest.raises(fit.FitError):
        fit.write_parameters(str(tmp_path / "c.txt"), "tt", table, notes(), 1.2)


def test_gmin_fallback_passes_source_failure_fails():
    print("gmin stepping that source stepping rescues passes, a failed source stepping fails")
    rescued = ("Doing analysis at TEMP = 27.000000\nWarning: Dynamic gmin stepping failed\n"
               "Note: Source stepping completed\nota_offset = 1e-4\n")
    assert blocks.check_log(rescued, 27.0)["ota_offset"] == pytest.approx(1e-4)
    with pytest.raises(blocks.SimulationError):
        blocks.check_log(rescued.replace("Source stepping completed", "source stepping failed"), 27.0)


def test_singular_matrix_in_gmin_stepping_before_source_stepping():
    print("a singular matrix in gmin stepping that source stepping rescues passes, one after it fails")
    rescued = ("Note: Starting true gmin stepping\nWarning: singular matrix:  check node x.n1\n"
               "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
               "Doing analysis at TEMP = -40.000000\nota_offset = 2e-4\n")
    assert blocks.check_log(rescued, -40.0)["ota_offset"] == pytest.approx(2e-4)
    with pytest.raises(blocks.SimulationError):
        blocks.check_log(rescued + "Warning: source stepping failed\n", -40.0)
    with pytest.raises(blocks.SimulationError):
        blocks.check_log(rescued + "Warning: singular matrix:  check node x.n2\n", -40.0)
    with pytest.raises(blocks.SimulationError):
        blocks.check_log(rescued.replace("Note: Starting source stepping\n", ""), -40.0)


def test_capacitor_unit():
    print("the unit is the first XCP instance's width and length")
    assert blocks.capacitor_unit(read("fit_scnet.spice")) == (pytest.approx(5e-6), pytest.approx(5e-6))
