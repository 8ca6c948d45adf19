"""Tests of the crossing figures table."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
SPEC = importlib.util.spec_from_file_location("collect", ROOT / "crossings" / "collect.py")
collect = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(collect)


def run(runs, tmp_path, config=CASES / "config.toml"):
    return collect.main(["--runs", str(runs), "--config", str(config),
                         "--limits", str(CASES / "limits.toml"),
                         "--rst", str(tmp_path / "figures.rst")])


def verdicts(runs):
    *_, found = collect.collect(runs, CASES / "config.toml", [CASES / "limits.toml"])
    return {(v["row"]["name"], v["corner"]): v for v in found}


def test_parse_known_line():
    figures = collect.parse_output("amp cold: gain_db=60.5, offset_mv=4.0..1.0\nrest\n",
                                   "amp", "cold")
    assert figures == {"gain_db": [60.5], "offset_mv": [4.0, 1.0]}


def test_parse_other_corner_is_no_line():
    assert collect.parse_output("amp hot: gain_db=1\n", "amp", "cold") is None


@pytest.mark.parametrize("values", [[1.0, 4.0], [4.0, 1.0]])
def test_worst_against_max_is_largest(values):
    assert collect.worst(values, {"max": 3}) == 4.0


@pytest.mark.parametrize("values", [[54.0, 60.0], [60.0, 54.0]])
def test_worst_against_min_is_smallest(values):
    assert collect.worst(values, {"min": 55}) == 54.0


def test_rows_judged_at_each_corner():
    found = verdicts(CASES / "good")
    assert found["gain", "cold"]["verdict"] == "met"
    assert found["gain", "cold"]["value"] == 60.5
    assert found["gain", "hot"]["verdict"] == "missed"
    assert found["offset", "cold"]["value"] == 4.0
    assert found["offset", "cold"]["verdict"] == "missed"
    assert found["offset", "hot"]["verdict"] == "met"


def test_mismatch_row_not_judged_at_nominal():
    found = verdicts(CASES / "good")
    assert found["ratio", "cold"]["verdict"] == "no row"
    assert ("other", "cold") not in found


def test_missed_row_fails(tmp_path):
    assert run(CASES / "good", tmp_path) == 1
    assert "missed" in (tmp_path / "figures.rst").read_text()


def test_stopped_run_fails(tmp_path):
    assert verdicts(CASES / "stopped")["gain", "hot"]["verdict"] == "stopped"
    assert run(CASES / "stopped", tmp_path) == 1
    assert "Timestep too small" in (tmp_path / "figures.rst").read_text()


def test_missing_run_fails(tmp_path):
    assert verdicts(tmp_path)["gain", "cold"]["verdict"] == "not run"
    assert run(tmp_path, tmp_path) == 1


def test_garbled_figure_fails(tmp_path):
    assert run(CASES / "garbled", tmp_path) == 2


def test_missing_config_fails(tmp_path):
    assert run(CASES / "good", tmp_path, config=tmp_path / "none.toml") == 2


def test_list_gives_every_bench_and_corner(capsys):
    assert collect.main(["--config", str(CASES / "config.toml"), "--list"]) == 0
    assert capsys.readouterr().out.splitlines() == ["amp cold", "amp hot"]


def test_list_of_missing_config_fails(tmp_path):
    assert collect.main(["--config", str(tmp_path / "none.toml"), "--list"]) == 2


def test_stopped_run_fails_without_judged_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "ratio"\nfigure = "amp.ratio_pct"\nmax = 0.6\nsamples = 30\n')
    arguments = ["--runs", str(CASES / "stopped"), "--config", str(CASES / "config.toml"),
                 "--limits", str(limits)]
    assert collect.main(arguments) == 1
