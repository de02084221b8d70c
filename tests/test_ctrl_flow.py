# Controller flow log tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import run_flow  # noqa: E402


def case(name):
    with open(os.path.join(ROOT, "tests", "cases", name)) as handle:
        return handle.read()


def test_setup_then_hold():
    assert run_flow.worst_slacks(case("ctrl_flow_sta.log")) == (0.4123, -0.021)


def test_untimed_design_fails():
    with pytest.raises(run_flow.FlowError, match="garbled"):
        run_flow.worst_slacks(case("ctrl_flow_sta_untimed.log"))


def test_huge_slack_fails():
    with pytest.raises(run_flow.FlowError, match="no path"):
        run_flow.worst_slacks("worst slack max 1000000000.0\nworst slack min 0.1\n")


def test_cut_timing_log_fails():
    with pytest.raises(run_flow.FlowError, match="no worst slack min"):
        run_flow.worst_slacks(case("ctrl_flow_sta_cut.log"))


def test_slack_printed_twice_fails():
    with pytest.raises(run_flow.FlowError, match="twice"):
        run_flow.worst_slacks("worst slack max 0.1\nworst slack max 0.2\nworst slack min 0.1\n")


def test_last_router_count():
    assert run_flow.route_violations(case("ctrl_flow_route.log")) == 0


def test_unfinished_router_log_fails():
    with pytest.raises(run_flow.FlowError, match="does not end"):
        run_flow.route_violations(case("ctrl_flow_route_cut.log"))


def test_garbled_router_count_fails():
    with pytest.raises(run_flow.FlowError, match="garbled"):
        run_flow.route_violations(case("ctrl_flow_route_garbled.log"))


def test_empty_router_log_fails():
    with pytest.raises(run_flow.FlowError, match="no violation count"):
        run_flow.route_violations("")


def test_run_folder_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(run_flow.FlowError, match="SIGNOFF_DIR"):
        run_flow.main()
