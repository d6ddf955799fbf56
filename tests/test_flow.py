"""flow/run_flow.py on report snippets in tests/cases/."""
import shutil
from pathlib import Path

import pytest

from flow.run_flow import DESIGN, PLATFORM, FlowError, figures, main, parse_corners, worst

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("case", ["flow_corners_slow_first.rpt", "flow_corners_fast_first.rpt"])
def test_worst_of_two_corners_in_either_order(case):
    corners = parse_corners((CASES / case).read_text())
    assert corners == {"slow": (2.7273, 0.4419), "fast": (4.0519, -0.0312)}
    # setup worst at slow, hold worst at fast, and negative
    assert worst(corners) == (2.7273, -0.0312)


@pytest.mark.parametrize("case, says", [
    ("flow_corners_garbled.rpt", "not a number"),
    ("flow_corners_no_path.rpt", "no constrained path"),
    ("flow_corners_one_corner.rpt", "corners"),
    ("flow_corners_ps.rpt", "time unit ps"),
])
def test_bad_corner_report_fails(case, says):
    with pytest.raises(FlowError, match=says):
        parse_corners((CASES / case).read_text())


def test_unread_corner_line_fails():
    text = (CASES / "flow_corners_slow_first.rpt").read_text() + "corner typ setup_slack 1.0\n"
    with pytest.raises(FlowError, match="unread line"):
        parse_corners(text)


@pytest.fixture
def run(tmp_path):
    """A finished run's tree under WORK_HOME, from the snippets."""
    part = lambda name: tmp_path / name / PLATFORM / DESIGN / "base"
    for name in ("logs", "reports", "results"):
        part(name).mkdir(parents=True)
    shutil.copy(CASES / "flow_6_report.json", part("logs") / "6_report.json")
    shutil.copy(CASES / "flow_5_2_route.json", part("logs") / "5_2_route.json")
    shutil.copy(CASES / "flow_corners_fast_first.rpt", part("reports") / "6_corners.rpt")
    shutil.copy(CASES / "flow_6_drc_count.rpt", part("reports") / "6_drc_count.rpt")
    (part("results") / "6_final.spef").write_text("*SPEF\n")
    shutil.copy(CASES / "flow_6_1_fill.sdc", part("results") / "6_1_fill.sdc")
    return tmp_path, part


def test_figures_of_a_run(run):
    work, _ = run
    fig = figures(work)
    # 3 router DRC errors, 2 antenna nets, 5 from KLayout
    assert fig["route_violations"] == 10
    assert fig["drc_violations"] == 5
    assert fig["drv_violations"] == 1
    assert fig["cells"] == 207
    assert fig["setup_slack_ns"] == 2.7273
    assert fig["hold_slack_ns"] == -0.0312
    assert fig["hold_slack_fast_ns"] == -0.0312 and fig["hold_slack_slow_ns"] == 0.4419


@pytest.mark.parametrize("where, name", [
    ("reports", "6_corners.rpt"), ("reports", "6_drc_count.rpt"),
    ("logs", "5_2_route.json"), ("logs", "6_report.json"), ("results", "6_final.spef"), ("results", "6_1_fill.sdc"),
])
def test_missing_report_fails(run, where, name):
    work, part = run
    (part(where) / name).unlink()
    with pytest.raises(FlowError, match=name):
        figures(work)
    assert main(["--work", str(work), "--reports-only"]) == 1


@pytest.mark.parametrize("where, name, text", [
    ("reports", "6_drc_count.rpt", "grep: 6_drc.lyrdb: No such file\n"),
    ("reports", "6_drc_count.rpt", ""),
    ("logs", "5_2_route.json", '{"detailedroute__route__drc_errors": 0}'),
    ("logs", "5_2_route.json", '{"detailedroute__route__drc_errors": -1, '
                               '"detailedroute__antenna__violating__nets": 0}'),
    ("logs", "6_report.json", "{\"finish__timing__setup__ws\": 2.7"),
])
def test_garbled_report_fails(run, where, name, text):
    work, part = run
    (part(where) / name).write_text(text)
    with pytest.raises(FlowError):
        figures(work)


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -late 1.0500\n", ""),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early 0.9600"),
    ("set_timing_derate -late 1.0500", "set_timing_derate -cell_delay -late 1.0500"),
])
def test_final_sdc_without_the_derate_fails(run, old, new):
    work, part = run
    sdc = part("results") / "6_1_fill.sdc"
    assert old in sdc.read_text()
    sdc.write_text(sdc.read_text().replace(old, new))
    with pytest.raises(FlowError, match="derate"):
        figures(work)


def test_corner_report_must_agree_with_flow_metric(run):
    # a hook that read other constraints than the flow's own final report
    work, part = run
    report = part("logs") / "6_report.json"
    report.write_text(report.read_text().replace("-0.0312", "0.0312"))
    with pytest.raises(FlowError, match="worst hold slack"):
        figures(work)
