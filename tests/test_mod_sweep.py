# Tests of the whole-macro command benches

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import macro  # noqa: E402
import mod_sweep  # noqa: E402

ENVIRON = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "PDK_ROOT": "/pdk"}


def write(path, text):
    path.write_text(text)
    return str(path)


def test_clean_log_passes(tmp_path):
    print("a log that ran to its end passes")
    log = write(tmp_path / "a.log", "Note: No compatibility mode selected!\nTotal elapsed time = 80\n")
    assert macro.failed(log, 0) == []


def test_stopped_run_fails(tmp_path):
    print("timestep too small, an error line, an early stop and an exit code each fail")
    cases = ["doAnalyses: TRAN:  Timestep too small; time = 1.05e-05\n",
             "Error: unknown subckt: x1 a b foo\n",
             "mod_sweep: transient at 0 C stopped early\n"]
    for index, text in enumerate(cases):
        log = write(tmp_path / f"{index}.log", text)
        assert macro.failed(log, 0), text
    log = write(tmp_path / "exit.log", "Total elapsed time = 80\n")
    assert macro.failed(log, 1)


def test_decks_carry_their_temperature(tmp_path):
    print("five decks, each at its own temperature and writing its own record")
    decks = mod_sweep.write_decks(str(tmp_path), ENVIRON)
    assert [celsius for celsius, _ in decks] == [-40, 0, 40, 85, 125]
    for celsius, path in decks:
        text = open(path).read()
        assert f"option temp={celsius}\n" in text
        assert f"wrdata sweep_{mod_sweep.tag(celsius)}.txt" in text
        assert "/build/drive_mod_sweep.spice" in text
        assert "tran 5n 66.6u 0 20n uic" in text


def test_deck_settings(tmp_path):
    print("a deck takes the options and step cap it is given")
    path = macro.write_deck(str(tmp_path / "r.sp"), "reference", "drive_x.spice", 36.6, "r.txt",
                            options="method=gear reltol=1e-4", max_step="0.5n", environ=ENVIRON)
    text = open(path).read()
    assert ".option method=gear reltol=1e-4\n" in text
    assert "tran 5n 36.6u 0 0.5n uic" in text
    assert "option temp" not in text
