# Tests of the whole-macro runs in parts

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import bitstream  # noqa: E402
import macro  # noqa: E402
import mod_sweep  # noqa: E402
import supply  # noqa: E402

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
             "mod_run part 3: transient stopped early\n"]
    for index, text in enumerate(cases):
        log = write(tmp_path / f"{index}.log", text)
        assert macro.failed(log, 0), text
    log = write(tmp_path / "exit.log", "Total elapsed time = 80\n")
    assert macro.failed(log, 1)


def test_part_bounds():
    print("a supply ramp, then 204 cycles in parts of 20 that end in the middle of a ph2")
    bounds = macro.part_bounds(204, 20)
    assert len(bounds) == 12
    assert bounds[0] == (0.0, pytest.approx(1.75e-6))
    assert bounds[1] == (pytest.approx(1.75e-6), pytest.approx(2e-6 + 20.75e-6))
    assert bounds[2][0] == bounds[1][1]
    assert bounds[-1][1] == pytest.approx(2e-6 + 204.6e-6)
    assert all(stop > start for start, stop in bounds)


def test_state_lines(tmp_path):
    print("a saved state keeps every node but those of ideal sources")
    path = write(tmp_path / "s.ic", "* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n"
                 ".ic v(xdut.vint) = 0.51\n.ic v(xdrive.grid) = 0.001\n.ic v(xdrive.clk_r) = 1.2\n")
    lines = macro.state_lines(path).splitlines()
    assert lines == [".ic v(xdut.vint) = 0.51", ".ic v(xdrive.clk_r) = 1.2"]
    empty = write(tmp_path / "e.ic", "* nothing\n")
    with pytest.raises(macro.RunError):
        macro.state_lines(empty)


def test_first_and_later_parts(tmp_path):
    print("the first part ramps the supply with uic, a later one starts from the saved state")
    settings = {"cycles": 30, "settle": 4, "flip": None, "celsius": 85}
    first = open(macro.write_part(str(tmp_path), "t", 0, 0.0, 1.75e-6, settings, 0, None,
                                  ENVIRON)).read()
    assert "PWL(0 0 1.5u {vdd})" in first and "\n.ic " not in first
    assert "tran 5n 1750.0000n 0 2n uic\n" in first
    second_try = open(macro.write_part(str(tmp_path), "t", 0, 0.0, 1.75e-6, settings, 1,
                                       None, ENVIRON)).read()
    assert "PWL(0 0 1.2u {vdd})" in second_try and " 0 1n uic\n" in second_try
    assert "option temp=85" in first
    state = write(tmp_path / "t_0.ic", ".ic v(xdut.vint) = 0.5\n")
    later = open(macro.write_part(str(tmp_path), "t", 1, 22.75e-6, 36.6e-6, settings, 0,
                                  state, ENVIRON)).read()
    assert ".ic v(xdut.vint) = 0.5" in later and " uic" not in later
    assert "vdd VDD 0 {vdd}" in later
    assert "tran 5n 13850.0000n 0 20n\n" in later
    third = open(macro.write_part(str(tmp_path), "t", 1, 22.75e-6, 36.6e-6, settings, 2,
                                  state, ENVIRON)).read()
    assert "tran 5n 13850.0000n 0 5n\n" in third


def test_garbled_record_fails(tmp_path):
    print("a record with a short row must fail")
    path = write(tmp_path / "r.txt", "time v(a)\n0 1\n1e-9\n2e-9 3\n")
    with pytest.raises(Exception):
        macro.load_record(path)


def test_sweep_runs():
    print("five temperatures, each its own run")
    runs = mod_sweep.runs()
    assert [settings["celsius"] for _, settings in runs] == [-40, 0, 40, 85, 125]
    assert runs[0][0] == "sweep_m40"


def test_mean_current(tmp_path):
    print("mean of a current of 30 uA with 10 uA spikes, window cut between points")
    time = np.linspace(0, 10e-6, 10001)
    current = -(30e-6 + 10e-6 * ((time % 1e-6) < 0.5e-6))
    path = tmp_path / "i.txt"
    with open(path, "w") as handle:
        handle.write("time i(vdd)\n")
        for row in zip(time, current):
            handle.write(f"{row[0]:.9e} {row[1]:.9e}\n")
    assert supply.mean_current(str(path), 2e-6, 8e-6) == pytest.approx(35e-6, rel=1e-3)
    with pytest.raises(bitstream.WaveformError):
        supply.mean_current(str(path), 2e-6, 12e-6)


def test_stop_time(tmp_path):
    print("the time of a stop is read from the log, none from a clean one")
    log = write(tmp_path / "s.log", "doAnalyses: TRAN:  Timestep too small; time = 9.28416e-06, "
                "timestep = 2.5e-20: trouble with node trim4\n")
    assert macro.stop_time(log) == pytest.approx(9.28416e-6)
    assert macro.stop_time(write(tmp_path / "c.log", "Total elapsed time = 3\n")) is None


def test_dense_breakpoints_around_a_stop(tmp_path):
    print("a try after a stop at 30.3 us has breakpoints every 0.05 ns from 20 ns before it to 10 ns after")
    settings = {"cycles": 40, "settle": 4, "flip": None}
    macro.write_part(str(tmp_path), "t", 1, 22.75e-6, 42.75e-6, settings, 1,
                     write(tmp_path / "s.ic", ".ic v(a) = 1\n"), ENVIRON, stops=[30.3e-6])
    text = (tmp_path / "t_1_drive.spice").read_text()
    grid = text[text.index("vgrid"):text.index("rgrid")]
    times = [float(word[:-1]) for word in grid.replace("+", " ").split() if word.endswith("n")]
    local = 30.3e-6 - 22.75e-6
    near = [time for time in times if abs(time * 1e-9 - local) < 25e-9]
    assert min(near) == pytest.approx((local - 20e-9) * 1e9, abs=1e-3)
    assert max(near) == pytest.approx((local + 10e-9) * 1e9, abs=1e-3)
    assert len(near) == 601


def clocked_record(bit_edges):
    """A record of four cycles after the first edge, clk and bs as ideal steps."""
    period = macro.drive.PERIOD
    time_points = np.linspace(0.0, macro.drive.FIRST_EDGE + 4 * period, 40001)
    phase = (time_points - macro.drive.FIRST_EDGE) % period
    clock = np.where((time_points >= macro.drive.FIRST_EDGE) & (phase < period / 2), 1.2, 0.0)
    bit = np.zeros_like(time_points)
    for moment in bit_edges:
        bit = np.where(time_points >= moment, 1.2 - bit, bit)
    header = ["time", "v(clk)", "v(bs)"]
    return header, np.column_stack([time_points, clock, bit])


def test_bit_move_in_ph1_passes():
    print("bs that moves only while clk is high is no reason to run a part again")
    edge = macro.drive.FIRST_EDGE
    header, rows = clocked_record([edge + 40e-9, edge + macro.drive.PERIOD + 60e-9])
    assert macro.bit_moves_with_clock_low(header, rows) == []


def test_bit_move_with_clock_low_is_found():
    print("bs that moves 5 ns after a falling clk edge is found, at its time")
    edge = macro.drive.FIRST_EDGE
    moment = edge + 1.5 * macro.drive.PERIOD + 5e-9
    header, rows = clocked_record([edge + 40e-9, moment])
    moves = macro.bit_moves_with_clock_low(header, rows)
    assert len(moves) == 1
    assert moves[0] == pytest.approx(moment, abs=1e-9)


def test_bit_check_needs_its_columns():
    print("a record without bs cannot be checked, and fails")
    header, rows = clocked_record([])
    with pytest.raises(macro.RunError):
        macro.bit_moves_with_clock_low(["time", "v(clk)", "v(vint)"], rows)
