# ==============================================================================
# test_logic_flow.py   Slack and violations read from flow reports
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from geoar import logic_flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def make_work(folder, slack="flow_corner_slack.rpt", route="flow_route.log",
              sdc="flow_final.sdc"):
    reports = folder / "reports" / logic_flow.STAGE
    results = folder / "results" / logic_flow.STAGE
    logs = folder / "logs" / logic_flow.STAGE
    for path in (reports, results, logs):
        path.mkdir(parents=True)
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / route, logs / "5_2_route.log")
    shutil.copy(CASES / sdc, results / "6_final.sdc")
    shutil.copy(CASES / "flow_drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "flow_drc_full.lyrdb", reports / "6_drc_full.lyrdb")
    return folder


# ------------------------------------------------------------------------------
# Corner slack
# ------------------------------------------------------------------------------

def test_worst_setup_slow_and_worst_hold_fast():
    slack = logic_flow.parse_corner_slack(case("flow_corner_slack.rpt"))
    assert logic_flow.worst_slack(slack, "setup") == pytest.approx(0.1391)
    assert logic_flow.worst_slack(slack, "hold") == pytest.approx(0.1679)


def test_worst_setup_fast_and_worst_hold_slow():
    slack = logic_flow.parse_corner_slack(case("flow_corner_slack_swapped.rpt"))
    assert logic_flow.worst_slack(slack, "setup") == pytest.approx(-0.31)
    assert logic_flow.worst_slack(slack, "hold") == pytest.approx(0.08)
    assert slack[("fast", "setup")][1] == pytest.approx(-1.24)


def test_missing_corner_line_fails():
    with pytest.raises(logic_flow.FlowError, match="fast hold"):
        logic_flow.parse_corner_slack(case("flow_corner_slack_no_hold.rpt"))


def test_unconstrained_slack_fails():
    with pytest.raises(logic_flow.FlowError, match="unreadable"):
        logic_flow.parse_corner_slack(case("flow_corner_slack_garbled.rpt"))


def test_repeated_line_fails():
    text = case("flow_corner_slack.rpt") + "slow     setup        5.0000       0.0000\n"
    with pytest.raises(logic_flow.FlowError, match="repeated"):
        logic_flow.parse_corner_slack(text)


def test_empty_report_fails():
    with pytest.raises(logic_flow.FlowError, match="header"):
        logic_flow.parse_corner_slack("")


# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

def test_derate_found():
    logic_flow.check_derate(case("flow_final.sdc"))


def test_missing_late_derate_fails():
    with pytest.raises(logic_flow.FlowError, match="-late"):
        logic_flow.check_derate(case("flow_final_no_late.sdc"))


def test_wrong_derate_fails():
    text = case("flow_final.sdc").replace("1.0500", "1.0250")
    with pytest.raises(logic_flow.FlowError, match="-late"):
        logic_flow.check_derate(text)


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def test_last_route_pass_and_last_antenna_check():
    assert logic_flow.parse_route_log(case("flow_route.log")) == (3, 3)


def test_route_log_without_antenna_check_fails():
    with pytest.raises(logic_flow.FlowError, match="antenna"):
        logic_flow.parse_route_log(case("flow_route_no_antenna.log"))


def test_route_log_without_count_fails():
    with pytest.raises(logic_flow.FlowError, match="violation count"):
        logic_flow.parse_route_log("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_markers():
    assert logic_flow.parse_lyrdb(case("flow_drc.lyrdb")) == 1
    assert logic_flow.parse_lyrdb(case("flow_drc_full.lyrdb")) == 3


@pytest.mark.parametrize("name", ["flow_drc_no_rules.lyrdb", "flow_drc_cut.lyrdb"])
def test_empty_or_cut_drc_report_fails(name):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_lyrdb(case(name))


# ------------------------------------------------------------------------------
# Whole report set
# ------------------------------------------------------------------------------

def test_figures_add_every_violation(tmp_path):
    values = logic_flow.figures(make_work(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(0.1391)
    assert values["hold_slack_ns"] == pytest.approx(0.1679)
    assert values["density_markers"] == 2
    assert values["route_violations"] == 3 + 3 + 1


def test_missing_drc_report_fails(tmp_path):
    work = make_work(tmp_path)
    (work / "reports" / logic_flow.STAGE / "6_drc.lyrdb").unlink()
    with pytest.raises(logic_flow.FlowError, match="missing"):
        logic_flow.figures(work)


def test_final_sdc_without_derate_fails(tmp_path):
    with pytest.raises(logic_flow.FlowError, match="derate"):
        logic_flow.figures(make_work(tmp_path, sdc="flow_final_no_late.sdc"))
