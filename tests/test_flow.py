"""Report reading of the flow bench."""

import shutil
from pathlib import Path

import pytest

from noatak.flow import (FlowError, corner_figures, read_corner_slack, read_design,
                         read_results, read_route_violations, stage_folders)

CASES = Path(__file__).parent / "cases"


def test_corner_slack_known_answer():
    slacks = read_corner_slack(CASES / "flow_corner_slack.rpt")
    assert slacks[("fast", "setup")] == pytest.approx(1.4418)
    assert slacks[("slow", "hold")] == pytest.approx(0.1901)
    assert corner_figures(slacks) == {"setup_slack_ns": pytest.approx(0.2300),
                                      "hold_slack_ns": pytest.approx(0.0520)}


def test_negative_slack_stays_negative():
    figures = corner_figures(read_corner_slack(CASES / "flow_corner_slack_negative.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.2380)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0125)


def test_garbled_slack_report_fails():
    with pytest.raises(FlowError, match="unreadable line"):
        read_corner_slack(CASES / "flow_corner_slack_garbled.rpt")


def test_unconstrained_corner_fails(tmp_path):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text("slow setup 1000000000000000019884624838656.0000\nfast hold 0.1\n")
    with pytest.raises(FlowError, match="no constrained setup path"):
        read_corner_slack(path)


def test_missing_corner_fails(tmp_path):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text("slow setup 0.5\nslow hold 0.1\n")
    with pytest.raises(FlowError, match="fast corner"):
        corner_figures(read_corner_slack(path))


def test_route_violations_known_answer():
    assert read_route_violations(CASES / "flow_route.json") == 0
    assert read_route_violations(CASES / "flow_route_violations.json") == 7


def test_garbled_route_metrics_fail():
    with pytest.raises(FlowError, match="unreadable metrics"):
        read_route_violations(CASES / "flow_route_garbled.json")


def test_design_known_answer():
    cells, area = read_design(CASES / "flow_report.json")
    assert cells == 20856
    assert area == pytest.approx(290005, abs=1)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowError, match="no report"):
        read_results(tmp_path)


def test_whole_run_read(tmp_path):
    reports, logs = stage_folders(tmp_path)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_corner_slack_negative.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_route_violations.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    figures = read_results(tmp_path)
    assert figures["route_violations"] == 7
    assert figures["setup_slack_ns"] == pytest.approx(-0.2380)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0125)
