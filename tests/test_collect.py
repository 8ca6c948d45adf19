"""Tests of the crossing figures table."""

import importlib.util
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
CONFIG = CASES / "config.toml"
SPEC = importlib.util.spec_from_file_location("collect", ROOT / "crossings" / "collect.py")
collect = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(collect)


def run(runs, tmp_path, config=CONFIG):
    return collect.main(["--runs", str(runs), "--config", str(config),
                         "--rst", str(tmp_path / "figures.rst")])


def results(runs):
    *_, found = collect.collect(runs, CONFIG)
    return found


def copy_of(case, tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / case, runs)
    return runs


def test_known_table_gives_known_rows():
    found = results(CASES / "good")
    gain = found["amp", "hot"]["table"]["gain"]
    assert gain["Worst"] == "57.25"
    assert gain["Limit"] == "at least 55"
    assert gain["Status"] == "met on the schematic"
    assert found["amp", "cold"]["table"]["offset"]["Worst"] == "1.25"
    assert found["amp", "cold"]["table"]["swing"]["Status"] == "met on the schematic (stretch)"
    assert found["amp", "cold"]["problems"] == []


def test_known_log_gives_known_figures():
    figures = results(CASES / "good")["amp", "cold"]["figures"]
    assert figures["gain_db"] == ["60.5"]
    assert "settle_time" not in figures
    assert "note" not in figures and "TEMP" not in figures
    assert results(CASES / "good")["amp", "hot"]["figures"]["offset_mv"] == ["2.5"]


def test_good_runs_pass_and_write_known_lines(tmp_path):
    assert run(CASES / "good", tmp_path) == 0
    text = (tmp_path / "figures.rst").read_text()
    assert "   * - gain\n     - hot\n     - 57.25\n     - dB\n     - at least 55\n" \
           "     - met on the schematic\n" in text
    assert "   * - idd_ua\n     - 12.75\n     - 14.5\n" in text


def test_missed_row_fails(tmp_path):
    found = results(CASES / "missed")
    assert "row gain missed on the schematic" in found["amp", "hot"]["problems"]
    assert found["amp", "cold"]["problems"] == []
    assert run(CASES / "missed", tmp_path) == 1
    assert "missed on the schematic" in (tmp_path / "figures.rst").read_text()


def test_missed_status_fails_with_exit_zero(tmp_path):
    runs = copy_of("missed", tmp_path)
    (runs / "amp.hot.rc").write_text("0\n")
    assert results(runs)["amp", "hot"]["problems"] == ["row gain missed on the schematic"]
    assert run(runs, tmp_path) == 1


def test_missed_stretch_status_fails(tmp_path):
    runs = copy_of("good", tmp_path)
    table = runs / "amp.cold" / "spec" / "table.md"
    table.write_text(table.read_text().replace("met on the schematic (stretch)",
                                               "missed on the schematic (stretch)"))
    assert run(runs, tmp_path) == 1


def test_stopped_run_fails(tmp_path):
    found = results(CASES / "stopped")
    assert found["amp", "hot"]["exit"] == 1
    assert found["amp", "hot"]["figures"] == {}
    assert run(CASES / "stopped", tmp_path) == 1
    text = (tmp_path / "figures.rst").read_text()
    assert "Timestep too small" in text
    assert "not measured" in text


def test_failed_exit_code_fails(tmp_path):
    runs = copy_of("good", tmp_path)
    (runs / "amp.cold.rc").write_text("1\n")
    assert results(runs)["amp", "cold"]["problems"] == ["exit 1"]
    assert run(runs, tmp_path) == 1


def test_missing_table_fails(tmp_path):
    runs = copy_of("good", tmp_path)
    (runs / "amp.hot" / "spec" / "table.md").unlink()
    assert results(runs)["amp", "hot"]["problems"] == ["no spec/table.md"]
    assert run(runs, tmp_path) == 1
    assert "no table" in (tmp_path / "figures.rst").read_text()


def test_row_left_out_of_table_fails(tmp_path):
    runs = copy_of("good", tmp_path)
    table = runs / "amp.hot" / "spec" / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith("| offset")))
    assert results(runs)["amp", "hot"]["problems"] == ["row offset not in the table"]
    assert run(runs, tmp_path) == 1


def test_missing_log_fails(tmp_path):
    runs = copy_of("good", tmp_path)
    (runs / "amp.hot" / "spec" / "amp" / "hot" / "run.log").unlink()
    assert results(runs)["amp", "hot"]["problems"] == ["no figures in the ngspice log"]
    assert run(runs, tmp_path) == 1


def test_missing_deck_gives_no_figures(tmp_path):
    runs = copy_of("good", tmp_path)
    (runs / "amp.cold" / "spec" / "amp" / "cold" / "run.sp").unlink()
    assert results(runs)["amp", "cold"]["problems"] == ["no figures in the ngspice log"]
    assert run(runs, tmp_path) == 1


def test_echoed_names_of_deck():
    deck = 'x\n.control\necho "gain_db = $&g"\n  echo offset_mv = $&o\nmeas tran t1 when v(a)=0.5\n.endc\n'
    assert collect.echoed_names(deck) == {"gain_db", "offset_mv"}


def test_missing_run_fails(tmp_path):
    assert results(tmp_path)["amp", "cold"]["problems"] == ["not run, no exit code"]
    assert run(tmp_path, tmp_path) == 1


def test_garbled_table_fails(tmp_path):
    assert run(CASES / "garbled", tmp_path) == 2


def test_table_without_header_fails(tmp_path):
    runs = copy_of("good", tmp_path)
    table = runs / "amp.cold" / "spec" / "table.md"
    table.write_text("\n".join(table.read_text().splitlines()[2:]) + "\n")
    assert run(runs, tmp_path) == 2


def test_garbled_figure_fails(tmp_path):
    runs = copy_of("good", tmp_path)
    log = runs / "amp.cold" / "spec" / "amp" / "cold" / "run.log"
    log.write_text(log.read_text() + "gain_db = sixty\n")
    assert run(runs, tmp_path) == 2


def test_garbled_exit_code_fails(tmp_path):
    runs = copy_of("good", tmp_path)
    (runs / "amp.hot.rc").write_text("done\n")
    assert run(runs, tmp_path) == 2


def test_missing_config_fails(tmp_path):
    assert run(CASES / "good", tmp_path, config=tmp_path / "none.toml") == 2


def test_row_of_unknown_bench_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.read_text() + '\n[[spec]]\nname = "other"\n'
                      'figure = "filter.gain_db"\nmin = 10\n')
    assert run(CASES / "good", tmp_path, config=config) == 2


def test_list_gives_every_bench_and_corner(capsys):
    assert collect.main(["--config", str(CONFIG), "--list"]) == 0
    assert capsys.readouterr().out.splitlines() == ["amp cold", "amp hot"]


def test_list_of_missing_config_fails(tmp_path):
    assert collect.main(["--config", str(tmp_path / "none.toml"), "--list"]) == 2


def test_split_keeps_escaped_bar():
    assert collect.split_table_line("| a | b |") == ["a", "b"]
    assert collect.split_table_line("| a \\| b | c |") == ["a | b", "c"]
    assert collect.split_table_line("a | b") is None
