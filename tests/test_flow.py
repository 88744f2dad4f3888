# ============================================================================
# test_flow.py   Parsers of the flow script
# ============================================================================
import importlib.util
import pathlib

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def case(name):
    return flow.read_report(CASES / name)


# ----------------------------------------------------------------------------
# Detailed router
# ----------------------------------------------------------------------------

def test_route_takes_last_iteration():
    assert flow.route_violations(case("flow_route_clean.log")) == 0


def test_route_counts_what_is_left():
    assert flow.route_violations(case("flow_route_left.log")) == 3


def test_route_rerun_counts_last_run():
    assert flow.route_violations(case("flow_route_rerun.log")) == 0


def test_route_rerun_that_stopped_fails():
    with pytest.raises(flow.FlowError, match="end of detailed routing"):
        flow.route_violations(case("flow_route_rerun_stopped.log"))


def test_route_log_and_drc_file_agree():
    assert flow.route_violations(case("flow_route_left.log"), case("flow_route_left.rpt")) == 3


def test_route_drc_file_that_disagrees_fails():
    with pytest.raises(flow.FlowError, match="markers"):
        flow.route_violations(case("flow_route_clean.log"), case("flow_route_left.rpt"))


def test_route_that_stopped_fails():
    with pytest.raises(flow.FlowError, match="end of detailed routing"):
        flow.route_violations(case("flow_route_stopped.log"))


def test_route_garbled_count_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.route_violations(case("flow_route_garbled.log"))


def test_route_log_missing_fails():
    with pytest.raises(flow.FlowError, match="missing"):
        case("flow_route_absent.log")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_timing_known_figures():
    slow = flow.parse_timing(case("flow_timing_slow.log"))
    assert slow == {"setup_slack_ns": 0.412, "hold_slack_ns": 0.301,
                    "crossings": 45, "unbounded_crossings": 0,
                    "area_um2": 84712.3, "cells": 5874, "flops": 564}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    corners = {name: flow.parse_timing(case(f"flow_timing_{name}.log")) for name in order}
    assert flow.worst_of(corners) == {"setup_slack_ns": 0.412, "hold_slack_ns": 0.052}


def test_negative_slack_is_the_worst():
    corners = {"slow": {"setup_slack_ns": -0.2, "hold_slack_ns": 0.3},
               "fast": {"setup_slack_ns": 0.1, "hold_slack_ns": -0.05}}
    assert flow.worst_of(corners) == {"setup_slack_ns": -0.2, "hold_slack_ns": -0.05}


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_of({})


def test_timing_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing(case("flow_timing_garbled.log"))


def test_timing_without_hold_fails():
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.parse_timing(case("flow_timing_short.log"))


def test_timing_with_no_path_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.parse_timing(case("flow_timing_unconstrained.log"))


def test_timing_report_missing_fails():
    with pytest.raises(flow.FlowError, match="missing"):
        case("flow_timing_absent.log")


def test_figure_given_twice_fails():
    text = case("flow_timing_slow.log") + "hold_slack_ns = 0.2\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_timing(text)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_bounded_crossings_pass():
    flow.check_crossings({"slow": flow.parse_timing(case("flow_timing_slow.log")),
                          "fast": flow.parse_timing(case("flow_timing_fast.log"))})


@pytest.mark.parametrize("order", [("slow", "unbounded"), ("unbounded", "slow")])
def test_unbounded_crossing_fails_in_both_orders(order):
    corners = {name: flow.parse_timing(case(f"flow_timing_{name}.log")) for name in order}
    with pytest.raises(flow.FlowError, match="unbounded corner has paths between the clocks without a bound of their own: 1"):
        flow.check_crossings(corners)


def test_no_crossing_timed_fails():
    with pytest.raises(flow.FlowError, match="no path between the two clocks"):
        flow.parse_timing(case("flow_timing_no_crossing.log"))
