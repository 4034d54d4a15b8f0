import shutil
from pathlib import Path

import pytest

from benches import sar_flow
from benches.sar_flow import ReportError

FLOW = Path(__file__).resolve().parent / "cases" / "sar_flow"


def flow_folder(tmp_path, final, route, drc, log="both_corners.log"):
    """A work folder laid out as the flow leaves it, from the named case files."""
    logs = tmp_path / "logs" / sar_flow.DESIGN
    reports = tmp_path / "reports" / sar_flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name, place in ((final, logs / "6_report.json"), (route, logs / "5_2_route.json"),
                        (drc, reports / "5_route_drc.rpt"), (log, logs / "6_report.log")):
        if name:
            shutil.copy(FLOW / name, place)
    return tmp_path


# WORST SLACK

def test_worst_setup_and_hold_come_from_either_corner():
    found = sar_flow.metrics(FLOW / "slow_worse_setup.json")
    assert sar_flow.worst_slack(found, "setup", "case") == 1.5
    assert sar_flow.worst_slack(found, "hold", "case") == 0.075

    found = sar_flow.metrics(FLOW / "fast_worse_setup.json")
    assert sar_flow.worst_slack(found, "setup", "case") == 2.25
    assert sar_flow.worst_slack(found, "hold", "case") == -0.02


def test_totals_alone_give_the_slack():
    found = sar_flow.metrics(FLOW / "totals_only.json")
    assert sar_flow.worst_slack(found, "setup", "case") == pytest.approx(24.3505)
    assert sar_flow.worst_slack(found, "hold", "case") == pytest.approx(0.109868)


@pytest.mark.parametrize("case, check", [
    ("hold_missing.json", "hold"),
    ("slack_not_a_number.json", "setup"),
    ("unconstrained.json", "setup"),
])
def test_an_unusable_slack_fails(case, check):
    with pytest.raises(ReportError):
        sar_flow.worst_slack(sar_flow.metrics(FLOW / case), check, case)


@pytest.mark.parametrize("case", ["truncated.json", "no_such_report.json"])
def test_a_broken_or_missing_report_fails(case):
    with pytest.raises(ReportError):
        sar_flow.metrics(FLOW / case)


# CORNERS

def test_both_corners_are_found_in_the_log():
    assert sar_flow.corners_timed(FLOW / "both_corners.log") == {"slow", "fast"}
    assert sar_flow.corners_timed(FLOW / "one_library.log") == set()


# VIOLATIONS

def test_markers_of_the_drc_report_are_counted():
    assert sar_flow.drc_markers(FLOW / "three_markers.rpt") == 3
    assert sar_flow.drc_markers(FLOW / "clean.rpt") == 0


@pytest.mark.parametrize("case", ["stray_line.rpt", "no_type.rpt", "no_such_report.rpt"])
def test_a_garbled_or_missing_drc_report_fails(case):
    with pytest.raises(ReportError):
        sar_flow.drc_markers(FLOW / case)


def test_route_errors_must_be_a_count():
    assert sar_flow.route_errors(sar_flow.metrics(FLOW / "route_two_errors.json"), "case") == 2
    assert sar_flow.route_errors(sar_flow.metrics(FLOW / "route_clean.json"), "case") == 0
    with pytest.raises(ReportError):
        sar_flow.route_errors(sar_flow.metrics(FLOW / "route_fractional.json"), "case")
    with pytest.raises(ReportError):
        sar_flow.route_errors(sar_flow.metrics(FLOW / "totals_only.json"), "case")


# WHOLE RUN FOLDER

def test_figures_of_a_clean_run(tmp_path):
    found = sar_flow.figures(flow_folder(tmp_path, "totals_only.json", "route_clean.json", "clean.rpt"))
    assert found == {"setup_slack_ns": pytest.approx(24.3505), "hold_slack_ns": pytest.approx(0.109868), "violations": 0}


@pytest.mark.parametrize("route, drc, violations", [
    ("route_two_errors.json", "three_markers.rpt", 3),
    ("route_two_errors.json", "clean.rpt", 2),
    ("route_clean.json", "three_markers.rpt", 3),
])
def test_violations_take_the_larger_count(tmp_path, route, drc, violations):
    found = sar_flow.figures(flow_folder(tmp_path, "fast_worse_setup.json", route, drc))
    assert found["violations"] == violations
    assert found["setup_slack_ns"] == 2.25 and found["hold_slack_ns"] == -0.02


@pytest.mark.parametrize("final, route, drc, log", [
    ("totals_only.json", "route_clean.json", "clean.rpt", "one_library.log"),
    ("totals_only.json", "route_clean.json", "clean.rpt", None),
    (None, "route_clean.json", "clean.rpt", "both_corners.log"),
    ("totals_only.json", None, "clean.rpt", "both_corners.log"),
    ("totals_only.json", "route_clean.json", None, "both_corners.log"),
    ("truncated.json", "route_clean.json", "clean.rpt", "both_corners.log"),
    ("totals_only.json", "route_clean.json", "stray_line.rpt", "both_corners.log"),
])
def test_a_run_with_a_missing_or_broken_part_fails(tmp_path, final, route, drc, log):
    with pytest.raises(ReportError):
        sar_flow.figures(flow_folder(tmp_path, final, route, drc, log))
