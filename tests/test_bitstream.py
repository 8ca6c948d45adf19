# Tests of the bitstream count

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import bitstream  # noqa: E402

PERIOD = 1e-6
VDD = 1.2


def square_clock(time):
    return np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)


def write_wave(path, cycles, bits, vbe_one=0.65, vbe_high=0.70):
    """Clock high in the first half of each cycle, bs valid around the falling edge only."""
    time = np.arange(0, (cycles + 0.6) * PERIOD, 2e-9)
    cycle = np.minimum((time // PERIOD).astype(int), cycles - 1)
    phase = (time % PERIOD) / PERIOD
    clock = square_clock(time)
    pattern = np.asarray(bits)[cycle]
    # Invert bs near the rising edges, so a count taken there is wrong
    valid = (phase > 0.2) & (phase < 0.8)
    bs = np.where(valid, pattern, 1 - pattern) * VDD
    # Switch the bipolar to p units in ph1 of cycles whose bit is 0
    select = np.where((pattern == 0) & (phase < 0.5), VDD, 0.0)
    vbe = np.where(select > 0, vbe_high, vbe_one)
    with open(path, "w") as handle:
        handle.write("time v(clk) v(bs) v(xdut.vbe) v(xdut.sel_a)\n")
        for row in zip(time, clock, bs, vbe, select):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_count_known_pattern(tmp_path):
    print("counting a known pattern of 37 ones in 100")
    rng = np.random.default_rng(7)
    bits = np.zeros(100, dtype=int)
    bits[rng.choice(100, size=37, replace=False)] = 1
    path = tmp_path / "wave.txt"
    write_wave(path, 100, bits)
    count, vbe_one, vbe_high = bitstream.measure(str(path), 100)
    assert count == 37
    assert vbe_one == pytest.approx(0.65, abs=1e-6)
    assert vbe_high == pytest.approx(0.70, abs=1e-6)


def test_density_value_and_sign():
    print("checking alpha*dVBE/(VBE+alpha*dVBE)")
    mu = bitstream.density(0.65, 0.70, alpha=7.5)
    assert mu == pytest.approx(0.375 / 1.025, rel=1e-9)
    assert bitstream.density(0.70, 0.65, alpha=7.5) < 0


def test_main_prints_count_error(tmp_path, capsys):
    print("running the command on a 50-cycle record")
    bits = [1, 0] * 25
    write_wave(tmp_path / "run.txt", 50, bits)
    assert bitstream.main(["--cycles", "50", "--dir", str(tmp_path), "run.txt"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert int(figures["count"]) == 25
    expected = abs(25 - 50 * bitstream.density(0.65, 0.70))
    assert float(figures["count_error"]) == pytest.approx(expected, abs=1e-3)


def test_smallest_rise_both_orders():
    print("picking the smallest rise in both orders")
    assert bitstream.smallest_rise([10, 15, 17, 25]) == 2
    assert bitstream.smallest_rise([25, 17, 15, 10]) == -8
    assert bitstream.smallest_rise([10, 18, 16, 25]) == -2
    assert bitstream.smallest_rise([25, 16, 18, 10]) == -9


def test_sweep_flags_falling_count(tmp_path, capsys):
    print("counting a sweep whose last count falls")
    for tag, ones in (("cold", 20), ("warm", 30), ("hot", 26)):
        bits = np.zeros(60, dtype=int)
        bits[:ones] = 1
        write_wave(tmp_path / f"{tag}.txt", 60, bits)
    assert bitstream.main(["--cycles", "60", "--dir", str(tmp_path), "--sweep",
                           "cold=cold.txt", "warm=warm.txt", "hot=hot.txt"]) == 0
    out = capsys.readouterr().out
    assert "min_step_counts = -4" in out


def test_missing_file_fails(tmp_path, capsys):
    print("a missing record must fail")
    assert bitstream.main(["--cycles", "10", "--dir", str(tmp_path), "absent.txt"]) == 1
    assert "count" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["garbled_wave.txt", "missing_column.txt"])
def test_bad_record_fails(name, capsys):
    print(f"a bad record ({name}) must fail")
    cases = os.path.join(HERE, "cases")
    assert bitstream.main(["--cycles", "1", "--dir", cases, name]) == 1
    assert "count" not in capsys.readouterr().out


def test_short_record_fails(tmp_path):
    print("a record with too few cycles must fail")
    write_wave(tmp_path / "short.txt", 5, [1, 0, 1, 0, 1])
    with pytest.raises(bitstream.WaveformError):
        bitstream.measure(str(tmp_path / "short.txt"), 10)


def test_repeated_time_points_are_dropped(tmp_path):
    print("a record with a repeated breakpoint time must still count")
    bits = [1, 0, 0, 1, 0, 1, 0, 0, 1, 0]
    write_wave(tmp_path / "rep.txt", 10, bits)
    lines = (tmp_path / "rep.txt").read_text().splitlines()
    lines.insert(200, lines[199])
    (tmp_path / "rep.txt").write_text("\n".join(lines) + "\n")
    count, _, _ = bitstream.measure(str(tmp_path / "rep.txt"), 10)
    assert count == 4


def test_time_running_backwards_fails(tmp_path):
    print("a record whose time runs backwards must fail")
    write_wave(tmp_path / "back.txt", 10, [1] * 10)
    lines = (tmp_path / "back.txt").read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    (tmp_path / "back.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(bitstream.WaveformError):
        bitstream.measure(str(tmp_path / "back.txt"), 10)


def test_skip_drops_settling_cycles(tmp_path):
    print("skipping four settling cycles of ones before a conversion")
    bits = [1, 1, 1, 1] + [0, 1, 0, 0, 1, 0, 0, 0, 1, 0]
    write_wave(tmp_path / "settle.txt", len(bits), bits)
    count, _, _ = bitstream.measure(str(tmp_path / "settle.txt"), 10, skip=4)
    assert count == 3
    count, _, _ = bitstream.measure(str(tmp_path / "settle.txt"), 10, skip=0)
    assert count == 6


def test_skip_past_record_fails(tmp_path):
    print("a skip that leaves too few cycles must fail")
    write_wave(tmp_path / "few.txt", 12, [1, 0] * 6)
    with pytest.raises(bitstream.WaveformError):
        bitstream.measure(str(tmp_path / "few.txt"), 10, skip=4)
