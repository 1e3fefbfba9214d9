import os

import pytest

from meas import flow, logic

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# TIMING
def test_timing_known_answer():
    slacks = flow.read_timing(case("flow_timing_slow.log"), "slow")
    assert slacks == {"setup_slack_ns": 4.4606, "hold_slack_ns": 0.6983}


def test_timing_negative_slack_keeps_its_sign():
    text = case("flow_timing_slow.log").replace("hold_slack_ns = 0.6983", "hold_slack_ns = -0.0312")
    assert flow.read_timing(text, "slow")["hold_slack_ns"] == -0.0312


def test_timing_check_setup_issue_fails():
    text = case("flow_timing_slow.log").replace(
        "check_setup begin\n", "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.read_timing(text, "slow")


@pytest.mark.parametrize("edit", [
    ("hold_slack_ns = 0.6983\n", ""),
    ("setup_slack_ns = 4.4606", "setup_slack_ns = INF"),
    ("check_setup end\n", ""),
    ("corner = slow", "corner = fast"),
])
def test_timing_missing_or_garbled_fails(edit):
    text = case("flow_timing_slow.log").replace(*edit)
    with pytest.raises(flow.FlowError):
        flow.read_timing(text, "slow")


def test_worst_in_both_orders():
    first = {"slow": {"setup_slack_ns": 4.4, "hold_slack_ns": 0.7},
             "fast": {"setup_slack_ns": 4.9, "hold_slack_ns": 0.2}}
    second = {"slow": {"setup_slack_ns": 5.0, "hold_slack_ns": 0.1},
              "fast": {"setup_slack_ns": 3.9, "hold_slack_ns": 0.3}}
    assert flow.worst(first) == {"setup_slack_ns": (4.4, "slow"), "hold_slack_ns": (0.2, "fast")}
    assert flow.worst(second) == {"setup_slack_ns": (3.9, "fast"), "hold_slack_ns": (0.1, "slow")}
    with pytest.raises(flow.FlowError):
        flow.worst({})


# ROUTE VIOLATIONS
def test_route_violations_known_answer():
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_route_clean_report_is_zero():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_violations("", log) == 0


def test_route_report_and_log_disagreeing_fails():
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_violations("", case("flow_route.log"))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations(case("flow_route_drc.rpt"), "[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_route_garbled_report_fails():
    report = case("flow_route_drc.rpt") + "  #### truncated\n"
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.route_violations(report, case("flow_route.log"))


# POWER REPORT
def test_power_total_known_answer():
    assert flow.power_total_w(case("flow_power_fast.rpt")) == pytest.approx(105.0e-6)


@pytest.mark.parametrize("edit", [
    ("Total                  6.94e-05   3.57e-05   1.13e-09   1.05e-04 100.0%",
     "Total                  6.94e-05   3.57e-05   1.13e-09   2.10e-04 100.0%"),
    ("Total                  6.94e-05", "Total                  nan"),
    ("Total ", "Totl "),
])
def test_power_garbled_total_fails(edit):
    text = case("flow_power_fast.rpt")
    assert edit[0] in text
    with pytest.raises(flow.FlowError):
        flow.power_total_w(text.replace(*edit))


# LOGIC BENCH OUTPUT
def test_logic_figures_known_answer():
    text = "FAIL 1760.39 ns: VALID 0, expected 1\nconversions = 1301\nfailures = 3\nunknown_outputs = 2\n"
    assert logic.read_figures(text) == {"failures": 3, "unknown_outputs": 2}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "logic_tb: sequence did not finish\n",
    "failures = 0\nunknown_outputs = x\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
])
def test_logic_missing_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_figures(text)
