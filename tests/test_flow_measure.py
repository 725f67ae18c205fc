"""Controller flow report tests"""

import os
import shutil

import pytest

from measure import flow

CASES = "tests/cases"


def case(name):
    return os.path.join(CASES, name)


def work_folder(tmp_path, drc, route_log, slack):
    """Lay out a flow work folder from case files, leaving out any given as None"""
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, folder, target in ((drc, reports, "5_route_drc.rpt"), (route_log, logs, "5_2_route.log"),
                                 (slack, reports, "6_corner_slack.rpt")):
        if name is not None:
            shutil.copy(case(name), folder / target)
    return str(tmp_path)


def test_route_violations_counted():
    print("counting a clean and a three-violation route")
    assert flow.route_violations(case("flow_drc_clean.rpt"), case("flow_route_clean.log")) == 0
    assert flow.route_violations(case("flow_drc_three.rpt"), case("flow_route_three.log")) == 3


def test_route_report_and_log_must_agree():
    print("checking that an empty report needs a clean log")
    with pytest.raises(flow.FlowError, match="lists 0 violations"):
        flow.route_violations(case("flow_drc_clean.rpt"), case("flow_route_three.log"))
    with pytest.raises(flow.FlowError, match="no final violation count"):
        flow.route_violations(case("flow_drc_clean.rpt"), case("flow_route_cut.log"))


def test_route_report_garbled_or_missing_fails(tmp_path):
    print("rejecting a garbled and a missing route report")
    with pytest.raises(flow.FlowError, match="not a violation entry"):
        flow.route_violations(case("flow_drc_garbled.rpt"), case("flow_route_three.log"))
    with pytest.raises(flow.FlowError, match="no report"):
        flow.route_violations(str(tmp_path / "5_route_drc.rpt"), case("flow_route_clean.log"))


def test_worst_slack_over_groups_in_either_order():
    print("taking the worst group of each check and corner")
    slacks = flow.corner_slacks(case("flow_slack.rpt"))
    assert slacks[("setup", "slow")] == pytest.approx(0.682)
    assert slacks[("hold", "slow")] == pytest.approx(0.361)
    assert slacks[("setup", "fast")] == pytest.approx(-0.250)
    assert slacks[("hold", "fast")] == pytest.approx(0.091)


def test_slack_report_garbled_or_short_fails(tmp_path):
    print("rejecting a garbled, a short and a missing slack report")
    with pytest.raises(flow.FlowError, match="not a slack row"):
        flow.corner_slacks(case("flow_slack_garbled.rpt"))
    with pytest.raises(flow.FlowError, match="no hold slack at the fast corner"):
        flow.corner_slacks(case("flow_slack_no_fast_hold.rpt"))
    with pytest.raises(flow.FlowError, match="no report"):
        flow.corner_slacks(str(tmp_path / "6_corner_slack.rpt"))


def test_figures_are_five_lines_in_order(tmp_path):
    print("printing the five figures of a complete work folder")
    work = work_folder(tmp_path, "flow_drc_three.rpt", "flow_route_three.log", "flow_slack.rpt")
    assert flow.figures(work) == [
        "route_violations = 3",
        "setup_slack_slow_ns = 0.682",
        "hold_slack_slow_ns = 0.361",
        "setup_slack_fast_ns = -0.250",
        "hold_slack_fast_ns = 0.091",
    ]


def test_missing_report_exits_non_zero(tmp_path, capsys):
    print("exiting non-zero and printing no figure when a report is missing")
    work = work_folder(tmp_path, "flow_drc_clean.rpt", "flow_route_clean.log", None)
    assert flow.main(["flow", work]) == 1
    assert " = " not in capsys.readouterr().out
