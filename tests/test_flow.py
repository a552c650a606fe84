import pathlib

import pytest

from olesig import flow

CASES = pathlib.Path(__file__).parent / "cases"


def test_route_violations_match_the_router_count():
    report = (CASES / "flow_route_drc.rpt").read_text()
    log = (CASES / "flow_route.log").read_text()
    assert flow.route_violations(report, log) == 2
    with pytest.raises(flow.FlowError, match="markers"):
        flow.route_violations(report, log.replace("violations = 2", "violations = 4"))
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations(report, "")


def test_antenna_violations_come_from_the_last_check():
    assert flow.antenna_violations((CASES / "flow_route.log").read_text()) == 1
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_cell_count_leaves_out_taps_and_fillers():
    assert flow.cell_count((CASES / "flow_netlist.v").read_text()) == 3
    with pytest.raises(flow.FlowError):
        flow.cell_count("module empty ();\nendmodule\n")


def test_figures_fail_on_garbled_missing_or_repeated_lines():
    assert flow.figures("setup_slack = -0.25\nhold_slack = 0.5\n", ["setup_slack", "hold_slack"]) == {
        "setup_slack": -0.25, "hold_slack": 0.5}
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures("setup_slack = INF0\n", ["setup_slack"])
    with pytest.raises(flow.FlowError, match="no hold_slack"):
        flow.figures("setup_slack = 1.0\n", ["setup_slack", "hold_slack"])
    with pytest.raises(flow.FlowError, match="twice"):
        flow.figures("setup_slack = 1.0\nsetup_slack = 2.0\n", ["setup_slack"])


def test_slow_corner_is_the_slow_library():
    assert "__ss_" in flow.liberty("slow", "/opt/pdk").name
    assert "__ff_" in flow.liberty("fast", "/opt/pdk").name


def test_drc_markers_count_items_and_need_a_whole_report():
    report = (CASES / "flow_drc_report.xml").read_text()
    assert flow.drc_markers(report) == 2
    assert flow.drc_markers(report.split("<items>")[0] + "<items>\n </items>\n</report-database>\n") == 0
    with pytest.raises(flow.FlowError):
        flow.drc_markers(report.split("<items>")[0])
