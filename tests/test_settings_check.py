# Tests of the settings comparison

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import bitstream  # noqa: E402
import settings_check  # noqa: E402

PERIOD = 1e-6
VDD = 1.2


def write_record(path, bits, vbe_shift=0.0, vint_shift=0.0):
    """Clock high in the first half of each cycle, vint stepping once a cycle."""
    cycles = len(bits)
    time = np.arange(0, (cycles + 0.6) * PERIOD, 2e-9)
    cycle = np.minimum((time // PERIOD).astype(int), cycles - 1)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    bs = np.asarray(bits)[cycle] * VDD
    vbe = 0.65 + 0.01 * (cycle % 3) + vbe_shift
    vint = 0.5 + 0.02 * np.sin(cycle) + vint_shift
    with open(path, "w") as handle:
        handle.write("time v(clk) v(bs) v(xdut.vbe) v(xdut.vint)\n")
        for row in zip(time, clock, bs, vbe, vint):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_identical_records(tmp_path):
    print("a record against itself differs in nothing")
    bits = [1, 0, 0, 1] * 10
    write_record(tmp_path / "a.txt", bits)
    differing, differences, swing = settings_check.compare(str(tmp_path / "a.txt"),
                                                           str(tmp_path / "a.txt"), 30, 4)
    assert differing == 0
    assert differences["v(xdut.vbe)"] == 0 and differences["v(xdut.vint)"] == 0
    assert swing == pytest.approx(0.04, abs=0.002)


def test_known_differences(tmp_path):
    print("one flipped bit, 10 uV of vbe and 0.5 mV of vint, in both orders")
    bits = [1, 0, 0, 1] * 10
    other = list(bits)
    other[10] = 1 - other[10]
    write_record(tmp_path / "a.txt", bits)
    write_record(tmp_path / "b.txt", other, vbe_shift=10e-6, vint_shift=-0.5e-3)
    for first, second in (("a.txt", "b.txt"), ("b.txt", "a.txt")):
        differing, differences, _ = settings_check.compare(str(tmp_path / first),
                                                           str(tmp_path / second), 30, 4)
        assert differing == 1
        assert differences["v(xdut.vbe)"] == pytest.approx(10e-6, rel=1e-3)
        assert differences["v(xdut.vint)"] == pytest.approx(0.5e-3, rel=1e-3)


def test_flipped_bit_outside_the_record_is_ignored(tmp_path):
    print("a bit in a settling cycle is not compared")
    bits = [1, 0, 0, 1] * 10
    other = list(bits)
    other[2] = 1 - other[2]
    write_record(tmp_path / "a.txt", bits)
    write_record(tmp_path / "b.txt", other)
    assert settings_check.compare(str(tmp_path / "a.txt"), str(tmp_path / "b.txt"), 30, 4)[0] == 0


def test_missing_record_fails(tmp_path):
    print("a missing record must fail")
    write_record(tmp_path / "a.txt", [1, 0] * 20)
    with pytest.raises(bitstream.WaveformError):
        settings_check.compare(str(tmp_path / "a.txt"), str(tmp_path / "absent.txt"), 30, 4)
