"""Tests of the flow bench's report reading (flow/flow.py) on small reports with known figures."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow as F  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_negative_slack_keeps_its_sign_and_scale():
    s = F.worst_slacks(case("flow_sta_a.log"))
    assert s["max"] == pytest.approx(-0.12, abs=1e-9)
    assert s["max"] != pytest.approx(0.12) and s["max"] != pytest.approx(-0.012)
    assert s["min"] == pytest.approx(0.2, abs=1e-9)
    assert F.unrouted_nets(case("flow_sta_a.log")) == 0
    assert F.unrouted_nets(case("flow_sta_b.log")) == 2


@pytest.mark.parametrize("slow, fast", [("flow_sta_a.log", "flow_sta_b.log"),
                                        ("flow_sta_b.log", "flow_sta_a.log")])
def test_worst_of_two_corners_either_way(slow, fast):
    # a: setup -0.12, hold 0.20; b: setup 0.35, hold -0.03. Each corner is worse in one check.
    per = {"slow": F.worst_slacks(case(slow)), "fast": F.worst_slacks(case(fast))}
    setup, hold = F.worst_of(per)
    assert setup == pytest.approx(-0.12)
    assert hold == pytest.approx(-0.03)


@pytest.mark.parametrize("name", ["flow_sta_garbled.log", "flow_sta_unconstrained.log",
                                  "flow_sta_no_hold.log"])
def test_garbled_or_incomplete_timer_log_fails(name):
    with pytest.raises(F.FlowError):
        F.worst_slacks(case(name))


def test_timer_log_without_unrouted_count_fails():
    with pytest.raises(F.FlowError):
        F.unrouted_nets(case("flow_sta_no_hold.log"))


def test_twice_reported_slack_fails():
    text = case("flow_sta_a.log") + case("flow_sta_b.log")
    with pytest.raises(F.FlowError):
        F.worst_slacks(text)


def test_drc_report_counts_each_violation():
    assert F.drc_count(case("flow_drc.rpt")) == 3
    assert F.drc_count("") == 0   # the router writes an empty report for a clean route


def test_garbled_drc_report_fails():
    with pytest.raises(F.FlowError):
        F.drc_count(case("flow_drc_garbled.rpt"))


@pytest.mark.parametrize("metrics", [{}, {"k": "0"}, {"k": -1}, {"k": 1.5}, {"k": True}])
def test_missing_or_odd_metric_fails(metrics):
    with pytest.raises(F.FlowError):
        F.metric(metrics, "k", integer=True)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(F.FlowError):
        F.figures(str(tmp_path))
