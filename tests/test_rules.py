"""Tests of the latch-up and wide-metal spacing check."""

import importlib.util
import math
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


def draw(path, cells):
    """Write a GDS with one top cell for each entry of cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def results(path):
    return {(result.cell, result.rule): result for result in rules.check_file(path)}


def lu_b(tmp_path, shapes):
    path = draw(tmp_path / "lu.gds", {"top": shapes})
    return results(path)["top", "LU.b"]


def spacing(tmp_path, shapes, rule):
    path = draw(tmp_path / "metal.gds", {"top": shapes})
    return results(path)["top", rule]


# LU.b

def test_lu_b_pass_reports_farthest_point(tmp_path):
    result = lu_b(tmp_path, TIE + [(ACTIV, (5, 0, 15, 1))])
    assert result.value == pytest.approx(14.0, abs=0.002)
    assert result.passed


def test_lu_b_strip_reaching_past_20_um_fails(tmp_path):
    # Part of the strip lies within 20 um, the far end does not
    result = lu_b(tmp_path, TIE + [(ACTIV, (5, 0, 26, 1))])
    assert result.value == pytest.approx(25.0, abs=0.002)
    assert not result.passed


def test_lu_b_distance_is_euclidean(tmp_path):
    result = lu_b(tmp_path, TIE + [(ACTIV, (15, 15, 16, 16))])
    assert result.value == pytest.approx(15 * math.sqrt(2), abs=0.005)
    assert not result.passed


def test_lu_b_ignores_n_plus_in_nwell(tmp_path):
    far = [(ACTIV, (50, 0, 51, 1)), (NWELL, (49, -1, 52, 2))]
    result = lu_b(tmp_path, TIE + [(ACTIV, (5, 0, 15, 1))] + far)
    assert result.value == pytest.approx(14.0, abs=0.002)
    assert result.passed


def test_lu_b_without_tie_fails(tmp_path):
    result = lu_b(tmp_path, [(ACTIV, (5, 0, 6, 1))])
    assert math.isinf(result.value)
    assert not result.passed


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_picks_farthest_of_two(tmp_path, order):
    near = (ACTIV, (5, 0, 13, 1))
    far = (ACTIV, (-19, 0, -10, 1))
    result = lu_b(tmp_path, TIE + [near, far][::order])
    assert result.value == pytest.approx(19.0, abs=0.002)
    assert result.passed


# Metal1, M1.e

def test_metal1_space_under_0_22_fails(tmp_path):
    result = spacing(tmp_path, [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 0.9, 5))], "M1.e")
    assert result.value == pytest.approx(0.20, abs=0.001)
    assert not result.passed


def test_metal1_space_of_0_25_passes(tmp_path):
    result = spacing(tmp_path, [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.75, 0, 0.95, 5))], "M1.e")
    assert result.value == pytest.approx(0.25, abs=0.001)
    assert result.passed


def test_metal1_short_run_is_not_judged(tmp_path):
    result = spacing(tmp_path, [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 0.9, 0.9))], "M1.e")
    assert result.passed


def test_metal1_lines_of_0_3_um_are_not_wide(tmp_path):
    result = spacing(tmp_path, [(METAL1, (0, 0, 0.3, 5)), (METAL1, (0.5, 0, 0.8, 5))], "M1.e")
    assert result.passed
    assert "no line wider" in result.text


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_picks_smallest_of_two(tmp_path, order):
    first = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.75, 0, 0.95, 5))]
    second = [(METAL1, (10, 0, 10.5, 5)), (METAL1, (10.8, 0, 11.0, 5))]
    result = spacing(tmp_path, (first + second)[::order], "M1.e")
    assert result.value == pytest.approx(0.25, abs=0.001)


# Metal3, Mn.e

def test_metal3_space_under_0_24_fails(tmp_path):
    result = spacing(tmp_path, [(METAL3, (0, 0, 0.5, 5)), (METAL3, (0.73, 0, 0.93, 5))], "M3.e")
    assert result.value == pytest.approx(0.23, abs=0.001)
    assert not result.passed


def test_metal3_space_of_0_24_passes(tmp_path):
    result = spacing(tmp_path, [(METAL3, (0, 0, 0.5, 5)), (METAL3, (0.74, 0, 0.94, 5))], "M3.e")
    assert result.value == pytest.approx(0.24, abs=0.001)
    assert result.passed


# Metal2 beside a line wider than 10 um, Mn.f

def test_metal2_wide_space_under_0_6_fails(tmp_path):
    shapes = [(METAL2, (0, 0, 12, 20)), (METAL2, (12.5, 0, 13, 20))]
    path = draw(tmp_path / "wide.gds", {"top": shapes})
    found = results(path)
    assert found["top", "M2.f"].value == pytest.approx(0.5, abs=0.001)
    assert not found["top", "M2.f"].passed
    assert found["top", "M2.e"].passed


def test_metal2_wide_space_of_0_6_passes(tmp_path):
    result = spacing(tmp_path, [(METAL2, (0, 0, 12, 20)), (METAL2, (12.6, 0, 13.1, 20))], "M2.f")
    assert result.value == pytest.approx(0.6, abs=0.001)
    assert result.passed


# TopMetal2, TM2.bR

def test_topmetal2_space_under_5_fails(tmp_path):
    result = spacing(tmp_path, [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10, 0, 12, 60))], "TM2.bR")
    assert result.value == pytest.approx(4.0, abs=0.001)
    assert not result.passed


def test_topmetal2_space_of_5_passes(tmp_path):
    result = spacing(tmp_path, [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (11, 0, 13, 60))], "TM2.bR")
    assert result.value == pytest.approx(5.0, abs=0.001)
    assert result.passed


# Worst across cells and files

@pytest.mark.parametrize("order", [1, -1])
def test_main_fails_when_either_cell_violates(tmp_path, order, capsys):
    good = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.75, 0, 0.95, 5))]
    bad = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 0.9, 5))]
    paths = [draw(tmp_path / "good.gds", {"good": good}), draw(tmp_path / "bad.gds", {"bad": bad})]
    assert rules.main([str(path) for path in paths[::order]]) == 1
    assert "1 violations" in capsys.readouterr().out


def test_main_passes_clean_layout(tmp_path):
    path = draw(tmp_path / "clean.gds", {"clean": TIE + [(ACTIV, (5, 0, 15, 1))]})
    assert rules.main([str(path)]) == 0


# Missing and broken input

def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) != 0


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no layout\n" * 20)
    assert rules.main([str(path)]) != 0


def test_empty_layout_fails(tmp_path):
    path = draw(tmp_path / "empty.gds", {"empty": []})
    assert rules.main([str(path)]) != 0


def test_no_argument_fails():
    with pytest.raises(SystemExit) as stop:
        rules.main([])
    assert stop.value.code != 0
