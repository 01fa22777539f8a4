"""Tests of the sequencer bench's log reading (bench/sequencer.py): a known log gives its count of
failed checks, and a log without the figure line, with two, with a garbled one, with a count that
disagrees with its FAIL lines, with no case run or with a fatal stop is refused."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import sequencer as S  # noqa: E402

CASES = """case stuck_at_1: plant stuck_at_1 (no model) onset 0 code 0 flag 0
case onset_16_tt: plant tests/cases/model_params_tt.txt onset 16 s_g 0.971121 onset_code 16 code 16 flag 1 x_norm 1.0909 q_enh -37.418 stable_norm 1
case onset_none_tt: plant tests/cases/model_params_tt.txt onset none s_g 0.703369 onset_code 32 code 1 flag 1 x_norm 0.4479 q_enh 6.158 stable_norm 1
"""
FAILS = """FAIL onset_none_tt: code 1 flag 1, expected code 31 flag 0 (no onset)
FAIL onset_none_tt: x 0.4479 in normal mode at code 1, outside 0.72 to 1.30
"""
RUN = "cases run: 3\n"
END = "tests/rtl/tb_seq_model.sv:327: $finish called at 36472000 (1ps)\n"


def test_known_log_gives_its_count():
    n, fails, cases = S.parse_log(FAILS + CASES + RUN + "failures = 2\n" + END)
    assert n == 2
    assert fails[1].startswith("FAIL onset_none_tt: x 0.4479")
    assert len(cases) == 3


def test_clean_log_gives_zero():
    n, fails, cases = S.parse_log(CASES + RUN + "failures = 0\n" + END)
    assert (n, fails) == (0, [])


def test_log_without_the_line_fails():
    with pytest.raises(S.SequencerBenchError, match="no 'failures"):
        S.parse_log(FAILS + CASES + RUN + END)


def test_empty_log_fails():
    with pytest.raises(S.SequencerBenchError):
        S.parse_log("")


@pytest.mark.parametrize("line", ["failures = two", "failures = 2x", "failures = -2",
                                  "failures: 2", "failures =", "failures = 2.0"])
def test_garbled_line_fails(line):
    with pytest.raises(S.SequencerBenchError, match="unparsed"):
        S.parse_log(FAILS + CASES + RUN + line + "\n" + END)


def test_two_lines_fail():
    with pytest.raises(S.SequencerBenchError, match="2 'failures' lines"):
        S.parse_log(FAILS + CASES + RUN + "failures = 2\nfailures = 0\n" + END)


def test_count_that_disagrees_with_the_fail_lines_fails():
    with pytest.raises(S.SequencerBenchError, match="2 FAIL lines"):
        S.parse_log(FAILS + CASES + RUN + "failures = 0\n" + END)


def test_log_without_cases_run_fails():
    with pytest.raises(S.SequencerBenchError, match="cases run"):
        S.parse_log(FAILS + CASES + "failures = 2\n" + END)


def test_no_case_run_fails():
    with pytest.raises(S.SequencerBenchError, match="no case"):
        S.parse_log("cases run: 0\nfailures = 0\n" + END)


def test_fatal_stop_fails():
    fatal = ("FATAL: model/sikar_model.sv:369: sikar_model: unknown parameter g_c0 in p.txt\n"
             "       Time: 2872000  Scope: tb_seq_model.die.read_params\n")
    with pytest.raises(S.SequencerBenchError, match="error"):
        S.parse_log(CASES + fatal + RUN + "failures = 0\n")
