# Tests of the whole-macro drivers

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import drive  # noqa: E402


def pwl_points(text, name):
    """Time and value words of one PWL source of a written driver."""
    match = re.search(rf"^{name} \S+ \S+ PWL\((.*?)\)", text, re.S | re.M)
    assert match, f"no source {name}"
    words = match.group(1).replace("+", " ").split()
    times = [float(word[:-1]) * 1e-9 for word in words[0::2]]
    return times, words[1::2]


def changes(times, values):
    """Start times of every change of level."""
    return [times[index - 1] for index in range(1, len(values)) if values[index] != values[index - 1]]


def test_clock_lists_every_corner(tmp_path):
    print("a 3-cycle clock has 12 corners after its start point")
    path = tmp_path / "d.spice"
    assert drive.main(["--cycles", "2", "--settle", "1", "--out", str(path)]) == 0
    times, values = pwl_points(path.read_text(), "vclk")
    assert len(times) == 1 + 4 * 3 + 1
    assert times[1] == pytest.approx(2e-6)
    assert times[2] == pytest.approx(2e-6 + 1e-9)
    assert values[1:5] == ["0", "{vdd}", "{vdd}", "0"]
    assert times[-2] == pytest.approx(4.5e-6 + 1e-9)
    assert times[-1] == pytest.approx(5e-6)


def test_reset_and_chop_edges(tmp_path):
    print("rst_int falls after the conversion's cycle 0 and chop rises at the flip")
    path = tmp_path / "d.spice"
    drive.main(["--cycles", "10", "--settle", "4", "--flip", "5", "--out", str(path)])
    text = path.read_text()
    times, values = pwl_points(text, "vrst")
    assert values[0] == "{vdd}" and values[-1] == "0"
    assert changes(times, values) == [pytest.approx(2e-6 + 5e-6 + 0.5e-9)]
    times, values = pwl_points(text, "vchop")
    assert values[0] == "0" and values[-1] == "{vdd}"
    assert changes(times, values) == [pytest.approx(2e-6 + 9e-6 + 0.5e-9)]


def test_grid_spacing_and_span(tmp_path):
    print("the grid steps 0.5 ns for 24 ns after each edge, then 1 ns to 64 ns after a rising one")
    path = tmp_path / "d.spice"
    drive.main(["--cycles", "1", "--settle", "0", "--out", str(path)])
    times, _ = pwl_points(path.read_text(), "vgrid")
    after_rise = [time for time in times if 2e-6 <= time < 2.4e-6]
    assert len(after_rise) == 49 + 40
    assert after_rise[1] - after_rise[0] == pytest.approx(0.5e-9)
    assert after_rise[49] - after_rise[48] == pytest.approx(1e-9)
    assert after_rise[-1] == pytest.approx(2e-6 + 64e-9)
    after_fall = [time for time in times if 2.5e-6 <= time < 2.9e-6]
    assert len(after_fall) == 49
    assert after_fall[-1] == pytest.approx(2.5e-6 + 24e-9)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_clock_only(tmp_path):
    print("the clock alone starts at its first edge")
    path = tmp_path / "c.spice"
    drive.main(["--clock-only", "--cycles", "3", "--first-edge", "1", "--out", str(path)])
    text = path.read_text()
    assert ".subckt clock_drive VDD VSS clk" in text
    times, _ = pwl_points(text, "vclk")
    assert times[1] == pytest.approx(1e-6)
    assert "vrst" not in text


@pytest.mark.parametrize("arguments", [["--cycles", "0"], ["--cycles", "10", "--flip", "10"],
                                       ["--cycles", "10", "--settle", "-1"]])
def test_bad_arguments_fail(tmp_path, arguments):
    print(f"arguments {arguments} must fail")
    with pytest.raises(SystemExit):
        drive.main(arguments + ["--out", str(tmp_path / "x.spice")])


def test_window_shifts_and_holds(tmp_path):
    print("a window starts at zero with the level it cuts into")
    points = [(0.0, 0.0), (1.0, 0.0), (2.0, 1.0), (5.0, 1.0)]
    assert drive.window(points, 1.5, 3.0) == [(0.0, 0.5), (0.5, 1.0), (1.5, 1.0)]
    assert drive.window(points, 6.0, 7.0) == [(0.0, 1.0), (1.0, 1.0)]
    assert drive.level_at(points, 0.5) == 0.0


def test_part_of_a_run(tmp_path):
    print("the part of a run from 10.75 us has its clock edges shifted by 10.75 us")
    text = drive.subcircuit(20, 4, 10, start=10.75e-6, stop=15.75e-6, grid_offset=0.2e-9)
    times, values = pwl_points(text, "vclk")
    assert times[0] == 0 and values[0] == "0"
    assert times[1] == pytest.approx(11e-6 - 10.75e-6)
    assert times[-1] == pytest.approx(5e-6)
    times, _ = pwl_points(text, "vgrid")
    assert times[1] == pytest.approx(0.25e-6 + 0.2e-9)
    times, values = pwl_points(text, "vrst")
    assert values == ["0", "0"]


def test_no_grid():
    print("a grid step of zero gives no breakpoints")
    assert drive.grid_points(3, step=0.0) == [(0.0, 0.0)]
    assert len(drive.grid_points(3, step=1e-9)) == 1 + 3 * (25 + 20 + 25)
