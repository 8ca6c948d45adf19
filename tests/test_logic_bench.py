# Tests of the logic bench's figure parsing

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import logic_bench  # noqa: E402

KNOWN_OUTPUT = """model corner=example seed=1 noise_scale=1
bench: conversion 1 (coarse at -20 C), 512 cycles, 166 ones, code 1328, expected 1328
FAIL at 21.0 us: conversion 2 (coarse at -20 C): code 1336, own count gives 1328
failures = 3
unknown_outputs = 17
"""


def test_known_output_gives_its_figures():
    assert logic_bench.parse_figures(KNOWN_OUTPUT) == {"failures": 3, "unknown_outputs": 17}


def test_figures_in_either_order():
    text = "unknown_outputs = 0\nfailures = 12\n"
    assert logic_bench.parse_figures(text) == {"failures": 12, "unknown_outputs": 0}


@pytest.mark.parametrize("missing", ["failures", "unknown_outputs"])
def test_missing_figure_line_fails(missing):
    text = "".join(line + "\n" for line in KNOWN_OUTPUT.splitlines() if not line.startswith(missing))
    with pytest.raises(logic_bench.BenchError, match=missing):
        logic_bench.parse_figures(text)


@pytest.mark.parametrize("garbled", ["failures = ", "failures = x3", "failures = -1", "failures = 2.5",
                                     "failures = 3 4"])
def test_garbled_figure_line_fails(garbled):
    text = KNOWN_OUTPUT.replace("failures = 3", garbled)
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.parse_figures(text)


def test_repeated_figure_line_fails():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.parse_figures(KNOWN_OUTPUT + "failures = 0\n")


def test_empty_output_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figures("")
