"""Report parsing of the flow script"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run as flow  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "flow_report_ss_n40C_1v60.txt").read_text()


def test_slack_pair():
    assert flow.parse_slack(CASE) == (3.9891, 0.7415)


def test_figures():
    assert flow.parse_single(CASE, "cells") == 65
    assert flow.parse_single(CASE, "area") == pytest.approx(889.6)
    assert flow.parse_power(CASE) == pytest.approx(0.177911)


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
        flow.parse_slack(CASE.replace("worst slack max 3.9891", "worst slack max 3.98.91"))


def test_missing_power_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_power(CASE.split("flow_report: power")[0])
    with pytest.raises(flow.FlowError):
        flow.parse_power(CASE.replace("Total                1.28", "Totals               1.28"))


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
    assert logic.leakage == pytest.approx(8.440453e-11)
    assert logic.energy == pytest.approx((1.779110e-04 - 8.440453e-11) * 29.7e-9, rel=1e-9)
    assert logic.current(1 / 29.7e-9, 1.8) == pytest.approx(1.779110e-04 / 1.8, rel=1e-9)


def test_garbled_power_total_fails():
    with pytest.raises(flow.FlowError):
        flow.logic_power(CASE.replace("8.440453e-11", "8.44O453e-11"))
    with pytest.raises(flow.FlowError):
        flow.logic_power(CASE.replace("1.779110e-04", "8.440453e-11"))


@pytest.mark.parametrize("fresh, expected", [(5.5e-12, 10.0), (4.5e-12, 10.0), (5.0e-12, 0.0)])
def test_record_error_both_ways(fresh, expected):
    record = flow.power.LogicPower(1e-10, 5.0e-12)
    assert flow.record_error_pct(flow.power.LogicPower(1e-10, fresh), record) == pytest.approx(expected)
