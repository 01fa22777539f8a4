"""Tests of the reset test's log reading (bench/reset_test.py): a known log gives its count, and
a log without the figure line, with two, or with a garbled one is refused."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import reset_test as R  # noqa: E402

HEAD = """10.0 ns (power-up): 24 of 24 output bits unknown, not counted
21.0 ns (reset, other inputs unknown): 10 of 24 output bits unknown, not counted
"""
NAMED = """unknown u_run.flag (x) at 31.0 ns (at reset, inputs driven, clock unknown)
unknown u_run.code[2] (x) at 41.0 ns (at reset, clock running)
unknown u_fused.quench (z) at 55.0 ns (at reset, clock running)
"""
POINTS = "check points: 1207, output bits checked: 28968\n"
END = "tests/rtl/tb_reset.sv:205: $finish called at 11900000 (1ps)\n"


def test_known_log_gives_its_count():
    n, named = R.parse_log(HEAD + NAMED + POINTS + "unknowns = 3\n" + END)
    assert n == 3
    assert named[1].startswith("unknown u_run.code[2]")


def test_clean_log_gives_zero():
    n, named = R.parse_log(HEAD + POINTS + "unknowns = 0\n" + END)
    assert (n, named) == (0, [])


def test_log_without_the_line_fails():
    with pytest.raises(R.ResetTestError, match="no 'unknowns"):
        R.parse_log(HEAD + NAMED + POINTS + END)


def test_empty_log_fails():
    with pytest.raises(R.ResetTestError):
        R.parse_log("")


@pytest.mark.parametrize("line", ["unknowns = three", "unknowns = 3x", "unknowns = -1",
                                  "unknowns: 3", "unknowns =", "unknowns = 3.0"])
def test_garbled_line_fails(line):
    with pytest.raises(R.ResetTestError, match="unparsed"):
        R.parse_log(HEAD + NAMED + POINTS + line + "\n" + END)


def test_two_lines_fail():
    with pytest.raises(R.ResetTestError, match="2 'unknowns' lines"):
        R.parse_log(HEAD + NAMED + POINTS + "unknowns = 3\nunknowns = 0\n" + END)


def test_log_without_check_points_fails():
    with pytest.raises(R.ResetTestError, match="check points"):
        R.parse_log(HEAD + NAMED + "unknowns = 3\n" + END)


def test_zero_check_points_fail():
    with pytest.raises(R.ResetTestError, match="check points"):
        R.parse_log("check points: 0, output bits checked: 0\nunknowns = 0\n")


def test_count_that_disagrees_with_the_named_unknowns_fails():
    with pytest.raises(R.ResetTestError, match="names 3 unknowns"):
        R.parse_log(HEAD + NAMED + POINTS + "unknowns = 0\n" + END)
