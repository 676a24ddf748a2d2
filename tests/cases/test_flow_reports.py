"""Cases for reading the controller's flow reports."""

import json

import pytest

from radial_trip import flow_reports
from radial_trip.flow_reports import ReportError, route_violations, worst_slack

CORNER_SLACK = """\
setup slow
Group                                    Slack
----------------------------------------------
asynchronous                           13.0067
clk                                    12.8626

hold fast
Group                                    Slack
----------------------------------------------
asynchronous                            0.9609
clk                                     0.0950
"""

NEGATIVE_SLACK = """\
setup slow
Group                                    Slack
----------------------------------------------
clk                                    -1.2500
asynchronous                            3.0000

hold fast
Group                                    Slack
----------------------------------------------
clk                                    -0.0421
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 7 violations.
[INFO DRT-0199]   Number of violations = 9.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

DRC_TWO = """\
violation type: Short
	srcs: net:_12_ net:_40_
	bbox = (10.0000, 20.0000) - (10.2000, 20.2000) on Layer Metal2
violation type: Metal3.b
	srcs: net:_7_
	bbox = (31.5000, 8.4000) - (31.7000, 8.6000) on Layer Metal3
"""


def test_known_report_gives_known_figures():
    assert worst_slack(CORNER_SLACK, "setup", "slow") == pytest.approx(12.8626)
    assert worst_slack(CORNER_SLACK, "hold", "fast") == pytest.approx(0.0950)


def test_negative_slack_keeps_its_sign():
    assert worst_slack(NEGATIVE_SLACK, "setup", "slow") == pytest.approx(-1.25)
    assert worst_slack(NEGATIVE_SLACK, "hold", "fast") == pytest.approx(-0.0421)


def test_missing_section_fails():
    setup_only = CORNER_SLACK.split("hold fast")[0]
    with pytest.raises(ReportError):
        worst_slack(setup_only, "hold", "fast")


def test_section_without_groups_fails():
    empty = "setup slow\nNo paths found.\nhold fast\n"
    with pytest.raises(ReportError):
        worst_slack(empty, "setup", "slow")
    with pytest.raises(ReportError):
        worst_slack(empty, "hold", "fast")


def test_garbled_slack_fails():
    garbled = CORNER_SLACK.replace("0.0950", "0.09x0")
    with pytest.raises(ReportError):
        worst_slack(garbled, "hold", "fast")


def test_route_violations_from_last_pass():
    assert route_violations(ROUTE_LOG, "") == 0

    left = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    assert route_violations(left, DRC_TWO) == 2


def test_route_log_and_drc_report_must_agree():
    with pytest.raises(ReportError):
        route_violations(ROUTE_LOG, DRC_TWO)


def test_unfinished_route_fails():
    unfinished = ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError):
        route_violations(unfinished, "")
    with pytest.raises(ReportError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def write_run(work_home, corner_slack=CORNER_SLACK):
    reports = work_home / "reports" / "ihp-sg13g2" / "ctrl" / "base"
    logs = work_home / "logs" / "ihp-sg13g2" / "ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(corner_slack)
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    metrics = {
        "finish__design__instance__count__stdcell": 68,
        "finish__design__instance__area__stdcell": 1210.2,
    }
    (logs / "6_report.json").write_text(json.dumps(metrics))
    return reports, logs


def test_bench_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert flow_reports.main(["", str(tmp_path), "ihp-sg13g2", "ctrl"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 12.8626" in lines
    assert "hold_slack_ns = 0.095" in lines
    assert "route_violations = 0" in lines


@pytest.mark.parametrize("missing", ["6_corner_slack.rpt", "5_route_drc.rpt", "5_2_route.log", "6_report.json"])
def test_missing_report_fails_without_figures(tmp_path, capsys, missing):
    reports, logs = write_run(tmp_path)
    for folder in (reports, logs):
        if (folder / missing).exists():
            (folder / missing).unlink()
    assert flow_reports.main(["", str(tmp_path), "ihp-sg13g2", "ctrl"]) != 0
    assert "=" not in capsys.readouterr().out
