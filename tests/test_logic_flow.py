# Tests of the flow script's report parsing

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import logic_flow  # noqa: E402


def test_derate_written_for_all_delays():
    text = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert logic_flow.read_derate(text) == pytest.approx(5.0)


def test_derate_takes_the_smallest_in_either_order():
    lines = ["set_timing_derate -early -cell_delay 0.9000",
             "set_timing_derate -late -cell_delay 1.1000",
             "set_timing_derate -early -net_delay 0.9700",
             "set_timing_derate -late -net_delay 1.0500"]
    assert logic_flow.read_derate("\n".join(lines)) == pytest.approx(3.0)
    assert logic_flow.read_derate("\n".join(reversed(lines))) == pytest.approx(3.0)


def test_derate_without_nets_fails():
    text = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    with pytest.raises(logic_flow.FlowError, match="net_delay"):
        logic_flow.read_derate(text)


def test_derate_on_one_instance_does_not_count():
    text = "set_timing_derate -early 0.95 [get_cells u1]\nset_timing_derate -late 1.05 [get_cells u1]\n"
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_derate(text)


def test_router_count_is_the_last_one():
    log = ("[INFO DRT-0199]   Number of violations = 14.\n"
           "[INFO DRT-0199]   Number of violations = 2.\n")
    assert logic_flow.read_router_violations(log) == 2


def test_router_log_without_count_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_router_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_slacks_read_and_garbled_slack_fails():
    text = "report setup_slack_ns 299.01\nreport hold_slack_ns -0.128\n"
    assert logic_flow.read_figure(text, "setup_slack_ns") == pytest.approx(299.01)
    assert logic_flow.read_figure(text, "hold_slack_ns") == pytest.approx(-0.128)
    with pytest.raises(logic_flow.FlowError, match="garbled"):
        logic_flow.read_figure("report hold_slack_ns nan?\n", "hold_slack_ns")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_figure(text, "cells")
    with pytest.raises(logic_flow.FlowError, match="no path"):
        logic_flow.read_figure("report setup_slack_ns INF\n", "setup_slack_ns")


def test_total_power():
    text = ("Total                  2.77e-06   4.04e-07   2.86e-07   3.46e-06 100.0%\n")
    assert logic_flow.read_total_power(text) == pytest.approx(3.46e-6)
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_total_power("Group Internal\n")
