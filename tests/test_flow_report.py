"""Flow report parser tests."""

from pathlib import Path

import pytest

from flow import report

CASES = Path(__file__).parent / "cases"


def test_router_takes_last_iteration():
    assert report.router_violations((CASES / "flow_route.log").read_text()) == 0


def test_router_needs_completion():
    text = (CASES / "flow_route.log").read_text().replace("Complete detail routing.", "")
    with pytest.raises(report.ReportError):
        report.router_violations(text)


def test_router_needs_count():
    with pytest.raises(report.ReportError):
        report.router_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_antennas_take_last_check():
    assert report.antenna_violations((CASES / "flow_route.log").read_text()) == 2


def test_antennas_need_count():
    with pytest.raises(report.ReportError):
        report.antenna_violations("")


def test_drc_report_markers():
    assert report.drc_report_markers((CASES / "flow_drc.rpt").read_text()) == 2
    assert report.drc_report_markers("") == 0


def test_worst_slack():
    text = (CASES / "flow_timing_fast.log").read_text()
    assert report.worst_slack(text, "min") == pytest.approx(1.1749)


def test_worst_slack_wrong_check():
    text = (CASES / "flow_timing_fast.log").read_text()
    with pytest.raises(report.ReportError):
        report.worst_slack(text, "max")


def test_worst_slack_infinite():
    text = "Path Type: min\nworst slack min INF\n"
    with pytest.raises(report.ReportError):
        report.worst_slack(text, "min")


def test_worst_slack_unconstrained():
    text = (CASES / "flow_timing_fast.log").read_text()
    text = "Warning: There are 2 unconstrained endpoints.\n" + text
    with pytest.raises(report.ReportError):
        report.worst_slack(text, "min")


def test_figures_last_value():
    text = "drc_markers = 1\nnoise\ndrc_markers = 0\nunrouted_nets = 3\n"
    assert report.figures(text, ["drc_markers", "unrouted_nets"]) == {
        "drc_markers": 0.0, "unrouted_nets": 3.0}
    with pytest.raises(report.ReportError):
        report.figures(text, ["antenna_nets"])
