"""Report parsing of the flow script"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run as flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
CASE = (CASES / "flow_report_ss_n40C_1v60.txt").read_text()


def test_slack_pair():
    assert flow.parse_slack(CASE) == (0.7512, 0.7731)


def test_figures():
    assert flow.parse_single(CASE, "cells") == 816
    assert flow.parse_single(CASE, "area") == pytest.approx(8106.52)
    assert flow.parse_power(CASE) == pytest.approx(1.471792)


@pytest.mark.parametrize("slacks", [
    {"ss_n40C_1v60": -0.2, "ss_100C_1v60": 0.5, "ff_n40C_1v95": 1.0},
    {"ss_n40C_1v60": 1.0, "ss_100C_1v60": 0.5, "ff_n40C_1v95": -0.2},
])
def test_worst_in_both_orders(slacks):
    value, corner = flow.worst(slacks)
    assert value == -0.2
    assert slacks[corner] == -0.2


@pytest.mark.parametrize("cut", ["worst slack min", "worst slack max", "flow_report: slack"])
def test_missing_slack_fails(cut):
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith(cut))
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack(CASE.replace("worst slack max 0.7512", "worst slack max 0.75.12"))


# Slack that names no timed path

def test_report_without_constraints_fails():
    # report.tcl run on the routed block without read_sdc, so no clock exists
    text = (CASES / "flow_report_no_sdc.txt").read_text()
    assert "worst slack max INF" in text and "Startpoint:" not in text
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.parse_slack(text)


@pytest.mark.parametrize("kind, value", [
    ("max", "INF"), ("max", "inf"), ("min", "-INF"), ("max", "Infinity"), ("min", "NaN"), ("max", "nan"),
    ("min", "-nan"), ("max", "+Inf"),
])
def test_non_finite_slack_fails(kind, value):
    old = {"max": "worst slack max 0.7512", "min": "worst slack min 0.7731"}[kind]
    text = CASE.replace(old, f"worst slack {kind} {value}")
    print(f"worst {kind} slack {value}")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.parse_slack(text)


def test_report_without_startpoint_fails():
    # The ss_n40C_1v60 report with its four paths cut out
    text = (CASES / "flow_report_no_startpoint.txt").read_text()
    assert "worst slack max 0.7512" in text and "Startpoint:" not in text
    with pytest.raises(flow.FlowError, match="no Startpoint"):
        flow.parse_slack(text)


@pytest.mark.parametrize("kind", ["max", "min"])
def test_report_without_path_of_one_kind_fails(kind):
    paths = CASE.split("Startpoint: ")
    kept = [paths[0]] + [path for path in paths[1:] if f"\nPath Type: {kind}\n" not in path]
    assert len(kept) == 3
    with pytest.raises(flow.FlowError, match=f"no {kind} path"):
        flow.parse_slack("Startpoint: ".join(kept))


def test_path_without_type_fails():
    with pytest.raises(flow.FlowError, match="Path Type"):
        flow.parse_slack(CASE.replace("Path Type: min\n", "", 1))


def test_startpoint_after_slack_section_is_not_counted():
    paths = CASE.split("worst slack min 0.7731\n")[1].split("flow_report: cells")[0]
    text = (CASES / "flow_report_no_startpoint.txt").read_text() + paths
    assert text.count("Startpoint:") == 4
    with pytest.raises(flow.FlowError, match="no Startpoint"):
        flow.parse_slack(text)


def test_missing_power_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_power(CASE.split("flow_report: power")[0])
    with pytest.raises(flow.FlowError):
        flow.parse_power(CASE.replace("Total                1.07", "Totals               1.07"))


def test_route_violations():
    text = ("[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n"
            "[INFO DRT-0198] Complete detail routing.\n[INFO ANT-0002] Found 0 net violations.\n")
    assert flow.parse_route_violations(text) == 0
    assert flow.parse_route_violations(text.replace("= 0.", "= 3.")) == 3
    assert flow.parse_route_violations(text.replace("Found 0 net", "Found 2 net")) == 2
    for cut in ("Number of violations", "Complete detail routing", "ANT-0002"):
        with pytest.raises(flow.FlowError):
            flow.parse_route_violations("\n".join(line for line in text.splitlines() if cut not in line))


def test_energy_per_cycle():
    logic = flow.logic_power(CASE)
    print(f"leakage {logic.leakage:.4e} W, {logic.energy * 1e12:.5f} pJ a cycle")
    assert logic.leakage == pytest.approx(7.453451e-10)
    assert logic.energy == pytest.approx((1.471792e-03 - 7.453451e-10) * 29.7e-9, rel=1e-9)
    assert logic.current(1 / 29.7e-9, 1.8) == pytest.approx(1.471792e-03 / 1.8, rel=1e-9)


def test_garbled_power_total_fails():
    with pytest.raises(flow.FlowError):
        flow.logic_power(CASE.replace("7.453451e-10 1.47", "7.45345le-10 1.47"))
    with pytest.raises(flow.FlowError):
        flow.logic_power(CASE.replace("1.471792e-03 100.0%", "7.453451e-10 100.0%"))


@pytest.mark.parametrize("fresh, expected", [(5.5e-12, 10.0), (4.5e-12, 10.0), (5.0e-12, 0.0)])
def test_record_error_both_ways(fresh, expected):
    record = flow.power.LogicPower(1e-10, 5.0e-12)
    assert flow.record_error_pct(flow.power.LogicPower(1e-10, fresh), record) == pytest.approx(expected)
