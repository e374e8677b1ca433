import shutil
from pathlib import Path

import pytest

from flow import report

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def work_home(tmp_path, corners="corners_good.rpt", route="route_clean.log", drc="route_clean_drc.rpt"):
    reports = tmp_path / "reports" / report.DESIGN
    logs = tmp_path / "logs" / report.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for source, target in ((corners, reports / "6_corners.rpt"), (route, logs / "5_2_route.log"),
                           (drc, reports / "5_route_drc.rpt")):
        if source:
            shutil.copy(CASES / source, target)
    return tmp_path


# CORNER REPORT
def test_good_report_gives_every_corner():
    figures = report.corner_figures(text("corners_good.rpt"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.1075)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.1659)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3189)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1050)
    assert figures["power_slow_mw"] == pytest.approx(2.447843)
    assert figures["power_fast_mw"] == pytest.approx(3.759323)
    assert figures["cells"] == 1641
    assert figures["area_um2"] == pytest.approx(27147.05)


def test_worst_corner_is_picked_in_either_order(tmp_path):
    slow_worst = report.figures(work_home(tmp_path / "a"))
    assert slow_worst["setup_slack_ns"] == pytest.approx(0.1075)
    assert slow_worst["hold_slack_ns"] == pytest.approx(0.1050)
    assert slow_worst["power_mw"] == pytest.approx(3.759323)

    fast_worst = report.figures(work_home(tmp_path / "b", corners="corners_swapped.rpt"))
    assert fast_worst["setup_slack_fast_ns"] == pytest.approx(0.1075)
    assert fast_worst["setup_slack_ns"] == pytest.approx(0.1075)
    assert fast_worst["hold_slack_slow_ns"] == pytest.approx(0.1050)
    assert fast_worst["hold_slack_ns"] == pytest.approx(0.1050)
    assert fast_worst["power_mw"] == pytest.approx(3.759323)


def test_violated_slack_stays_negative():
    figures = report.corner_figures(text("corners_violated.rpt"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.2311)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.0420)


def test_verdict_against_sign_fails():
    flipped = text("corners_good.rpt").replace("0.1075   slack (MET)", "0.1075   slack (VIOLATED)")
    with pytest.raises(report.ReportError, match="VIOLATED"):
        report.corner_figures(flipped)


@pytest.mark.parametrize("case, problem", [
    ("corners_missing_hold.rpt", "fast report_checks -path_delay min"),
    ("corners_garbled_slack.rpt", "0.1O75"),
    ("corners_garbled_power.rpt", "3.75#323e-03"),
    ("corners_no_cells.rpt", "no cells line"),
])
def test_broken_report_fails(case, problem):
    with pytest.raises(report.ReportError, match=problem):
        report.corner_figures(text(case))


def test_section_without_a_path_fails():
    empty = text("corners_good.rpt").replace("slack (MET)", "")
    with pytest.raises(report.ReportError, match="no slack line"):
        report.corner_figures(empty)


# ROUTE REPORT
def test_clean_route_counts_zero():
    assert report.route_violations(text("route_clean.log"), text("route_clean_drc.rpt")) == 0


def test_last_iteration_counts():
    assert report.route_violations(text("route_three.log"), text("route_three_drc.rpt")) == 3


@pytest.mark.parametrize("log, drc, problem", [
    ("route_garbled.log", "route_clean_drc.rpt", "not a number"),
    ("route_unfinished.log", "route_clean_drc.rpt", "no 'Number of violations' line"),
    ("route_clean.log", "route_three_drc.rpt", "lists 3"),
    ("route_three.log", "route_clean_drc.rpt", "lists 0"),
])
def test_broken_route_report_fails(log, drc, problem):
    with pytest.raises(report.ReportError, match=problem):
        report.route_violations(text(log), text(drc))


# COMMAND LINE
def test_main_prints_the_figures(tmp_path, capsys):
    assert report.main([str(work_home(tmp_path))]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["setup_slack_ns"] == "0.1075"
    assert lines["hold_slack_ns"] == "0.1050"
    assert lines["violations"] == "0"
    assert lines["cells"] == "1641"
    assert float(lines["area_um2"]) == pytest.approx(27147.05)
    assert float(lines["power_mw"]) == pytest.approx(3.7593)


@pytest.mark.parametrize("files", [
    {"corners": None},
    {"route": None},
    {"drc": None},
    {"corners": "corners_garbled_slack.rpt"},
    {"route": "route_garbled.log"},
])
def test_main_fails_and_prints_nothing(tmp_path, capsys, files):
    assert report.main([str(work_home(tmp_path, **files))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "flow report:" in captured.err


def test_main_without_a_folder_fails(tmp_path, capsys):
    assert report.main([str(tmp_path / "none")]) == 1
    assert capsys.readouterr().out == ""
