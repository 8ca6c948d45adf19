# Tests of mod_run's residue, the model's outside-CI variants and the plots

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import bitstream  # noqa: E402
import checks  # noqa: E402
import drive  # noqa: E402
import evaluate  # noqa: E402
import mod_run  # noqa: E402
import plots  # noqa: E402

EXAMPLE = os.path.join(HERE, "cases", "model_params_example.txt")
PARAMETERS = {"c_ptat": 15.0, "c_vbe": 2.0, "c_int": 12.0}


def write_record(path, residue):
    """A record whose vint - vg steps to residue halfway through the last ph1."""
    end = drive.FIRST_EDGE + (mod_run.SETTLE + mod_run.CYCLES + 0.6) * drive.PERIOD
    time = np.linspace(0.0, end, 2001)
    middle = drive.FIRST_EDGE + (mod_run.SETTLE + mod_run.CYCLES + 0.2) * drive.PERIOD
    vg = np.full_like(time, 0.55)
    vint = vg + np.where(time > middle, residue, -residue)
    with open(path, "w") as handle:
        handle.write("time v(xdut.vint) v(xdut.vg)\n")
        np.savetxt(handle, np.column_stack([time, vint, vg]))
    return str(path)


def test_residue_corrected_count():
    print("count - residue/(a + V) with a the dVBE step and V the VBE step")
    step = (15 * 0.05 + 2 * 0.65) / 12
    corrected = mod_run.residue_corrected(77, 0.5 * step, 0.65, 0.70, PARAMETERS)
    assert corrected == pytest.approx(76.5)
    corrected = mod_run.residue_corrected(77, -0.25 * step, 0.65, 0.70, PARAMETERS)
    assert corrected == pytest.approx(77.25)


def test_end_residue_read_in_last_ph1(tmp_path):
    print("the residue is read after the last counted transfer, with its sign")
    assert mod_run.end_residue(write_record(tmp_path / "a.txt", 0.031)) == pytest.approx(0.031)
    assert mod_run.end_residue(write_record(tmp_path / "b.txt", -0.012)) == pytest.approx(-0.012)


def test_end_residue_needs_the_whole_record(tmp_path):
    print("a record that ends early, a missing file and a missing column fail")
    path = tmp_path / "short.txt"
    with open(path, "w") as handle:
        handle.write("time v(xdut.vint) v(xdut.vg)\n0 0.5 0.5\n1e-6 0.5 0.5\n")
    with pytest.raises(bitstream.WaveformError):
        mod_run.end_residue(str(path))
    with pytest.raises(bitstream.WaveformError):
        mod_run.end_residue(str(tmp_path / "none.txt"))
    with pytest.raises(bitstream.WaveformError):
        mod_run.end_residue(os.path.join(HERE, "cases", "missing_column.txt"))


def test_ptat_shift_size_and_sign():
    print("a ratio error of +1 % moves VBE at p units by n kT/q ln 1.01 at every temperature")
    values = evaluate.read_params(EXAMPLE)
    moved = checks.variant(values, ratio=0.01)
    for kelvin in (233.15, 398.15):
        t = (kelvin - checks.REFERENCE_K) / 100.0
        before = sum(values[f"vbep_c{i}"] * t ** i for i in range(4))
        after = sum(moved[f"vbep_c{i}"] * t ** i for i in range(4))
        expected = values["ideality"] * checks.BOLTZMANN_OVER_Q * kelvin * math.log(1.01)
        assert after - before == pytest.approx(expected, rel=1e-9)
    assert moved["vbe1_c0"] == values["vbe1_c0"] and moved["vbe1_c1"] == values["vbe1_c1"]


def test_bias_moves_both_and_alpha_scales_c_ptat():
    print("a bias error moves both VBE alike, an alpha error scales C_ptat alone")
    values = evaluate.read_params(EXAMPLE)
    moved = checks.variant(values, bias=-0.02, alpha=0.003, ota_offset=-3e-3)
    shift = values["ideality"] * checks.BOLTZMANN_OVER_Q * checks.REFERENCE_K * math.log(0.98)
    assert moved["vbe1_c0"] - values["vbe1_c0"] == pytest.approx(shift)
    assert moved["vbep_c0"] - values["vbep_c0"] == pytest.approx(shift)
    assert shift < 0
    assert moved["c_ptat"] == pytest.approx(values["c_ptat"] * 1.003)
    assert moved["c_vbe"] == values["c_vbe"]
    assert moved["ota_offset"] == pytest.approx(values["ota_offset"] - 3e-3)


def test_plot_figures_read_and_missing(tmp_path):
    print("bench log figures are read, and a missing log fails")
    log = tmp_path / "command.log"
    log.write_text("macro: part 0 done\ncount_m40 = 18\nmu_m40 = 0.29753\nidd_ua = 38.98\n")
    assert plots.figures(log) == {"count_m40": 18.0, "mu_m40": 0.29753, "idd_ua": 38.98}
    with pytest.raises(plots.PlotError):
        plots.figures(tmp_path / "none.log")


def test_plots_fail_on_a_missing_run(tmp_path):
    print("plots from a run folder without the model's tables fail")
    assert plots.main(["--run", str(tmp_path), "--out", str(tmp_path)]) == 1


def write_checks_log(folder, bench, corner, names, drop=None):
    log = folder / f"{bench}.{corner}" / "spec" / bench / corner / "command.log"
    log.parent.mkdir(parents=True)
    lines = ["checks: nominal"]
    for index, name in enumerate(names):
        for column in checks.COLUMNS:
            if f"{name}_{column}" != drop:
                lines.append(f"{name}_{column} = {index + 0.5}")
    log.write_text("\n".join(lines) + "\n")


def test_collect_tabulates_every_variant(tmp_path):
    print("the table has one row a variant and corner, with the run's own figures")
    write_checks_log(tmp_path, "variants", "tt", list(checks.VARIANTS))
    write_checks_log(tmp_path, "trim", "hbtw_resb", list(checks.TRIM_VARIANTS))
    rst = tmp_path / "table.rst"
    checks.collect(tmp_path, rst)
    text = rst.read_text()
    assert text.count("   * - variants") == len(checks.VARIANTS)
    assert text.count("   * - trim") == len(checks.TRIM_VARIANTS)
    assert "     - ratio_minus_bias_plus" in text


def test_collect_fails_on_a_missing_figure(tmp_path):
    print("a run without one figure, or no run at all, fails")
    with pytest.raises(ValueError):
        checks.collect(tmp_path, tmp_path / "table.rst")
    write_checks_log(tmp_path, "variants", "tt", list(checks.VARIANTS), drop="alpha_plus_fine_error_c")
    with pytest.raises(ValueError):
        checks.collect(tmp_path, tmp_path / "table.rst")


def write_agreement_run(folder, corner, code, figures):
    (folder / f"{corner}.rc").write_text(f"{code}\n")
    log = folder / corner / "spec" / "mod_run" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("macro: mod_run part 1 of 11 done\n" + "".join(f"{k} = {v}\n" for k, v in figures.items()))


def test_agreement_table_keeps_failed_runs(tmp_path):
    print("a good run gives its figures, a failed run and a run without a figure stay in as failed")
    good = {name: str(index + 0.25) for index, name in enumerate(checks.AGREEMENT_FIGURES)}
    write_agreement_run(tmp_path, "tt_cold", 0, good)
    write_agreement_run(tmp_path, "tt_hot", 1, good)
    write_agreement_run(tmp_path, "slow_27", 0, {k: v for k, v in good.items() if k != "reading_c"})
    rst = tmp_path / "table.rst"
    assert checks.collect_agreement(tmp_path, rst) == 2
    text = rst.read_text()
    assert "   * - tt_cold\n     - 0.25\n     - 1.25" in text
    assert "   * - tt_hot\n     - failed, exit code 1" in text
    assert "   * - slow_27\n     - no figure reading_c" in text
    with pytest.raises(ValueError):
        checks.collect_agreement(tmp_path / "none", rst)
