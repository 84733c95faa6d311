"""Short tests of flow/run.py's report parsers on report excerpts in tests/cases/flow/."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run as flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
OK = (CASES / "corners_ok.rpt").read_text()


def work_folder(tmp_path, corners=OK, drc="", metrics=None):
    """A finished run's folder: the corners report, the router's DRC report and the metrics."""
    reports = tmp_path / "reports" / flow.SUBDIR
    logs = tmp_path / "logs" / flow.SUBDIR
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(corners)
    (reports / "5_route_drc.rpt").write_text(drc)
    metrics = metrics if metrics is not None else json.loads((CASES / "metrics.json").read_text())
    for fname, values in metrics.items():
        (logs / fname).write_text(json.dumps(values))
    return tmp_path


def test_corners_worst_of_each_section():
    worst = flow.parse_corners(OK)
    assert worst[("slow", "max")] == pytest.approx(99.3746)
    assert worst[("fast", "max")] == pytest.approx(99.8043)
    assert worst[("slow", "min")] == pytest.approx(0.6345)
    assert worst[("fast", "min")] == pytest.approx(0.1587)


def test_figures_take_the_worse_corner_in_either_order(tmp_path):
    out, counts = flow.figures(work_folder(tmp_path / "a"))
    assert out["setup_slack_ns"] == pytest.approx(99.3746)   # slow's, the fast one larger
    assert out["hold_slack_ns"] == pytest.approx(0.1587)     # fast's, the slow one larger
    assert out["violations"] == 0 and set(counts) == {k for _, k in flow.VIOLATION_METRICS}
    # swap the corners' names: the same worst values now come from the other corner
    swapped = OK.replace("corner slow", "corner X").replace("corner fast", "corner slow").replace("corner X", "corner fast")
    out2, _ = flow.figures(work_folder(tmp_path / "b", corners=swapped))
    assert out2["setup_slack_ns"] == pytest.approx(99.3746) and out2["setup_slack_fast_ns"] == pytest.approx(99.3746)
    assert out2["hold_slack_ns"] == pytest.approx(0.1587) and out2["hold_slack_slow_ns"] == pytest.approx(0.1587)


def test_violated_slack_is_negative_and_kept():
    text = OK.replace("0.2587    0.4174    0.1587 (MET)", "0.2587    0.1000   -0.1587 (VIOLATED)")
    assert flow.parse_corners(text)[("fast", "min")] == pytest.approx(-0.1587)
    with pytest.raises(flow.ReportError):   # a negative slack called MET is garbled
        flow.parse_corners(text.replace("(VIOLATED)", "(MET)"))
    with pytest.raises(flow.ReportError):   # hold slack read as required - actual: a swapped sign
        flow.parse_corners(OK.replace("0.2587    0.4174    0.1587 (MET)", "0.4174    0.2587    0.1587 (MET)"))


@pytest.mark.parametrize("broken", [
    OK.replace("== corner fast min", "== corner typ min"),          # a corner's hold missing
    OK.replace("1147.6025 (MET)", "1147.60x25 (MET)"),              # a garbled slack
    OK.replace("0.1587 (MET)", "(MET)"),                            # no number
    OK.split("== corner fast max")[0],                              # report cut short
    OK.replace("== corner slow max", "no header"),                  # endpoints before any section
    OK + "== corner slow max\nNo paths found.\n",                   # a section twice
    "",
])
def test_corners_garbled_or_missing_fail(broken):
    with pytest.raises(flow.ReportError):
        flow.parse_corners(broken)


def test_drc_report_counts_and_garbled_fails():
    assert flow.count_drc("") == 0
    assert flow.count_drc((CASES / "drc_two.rpt").read_text()) == 2
    with pytest.raises(flow.ReportError):
        flow.count_drc((CASES / "drc_garbled.rpt").read_text())
    with pytest.raises(flow.ReportError):
        flow.count_drc("bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n")  # a record with no violation line


def test_violations_are_summed_and_checked_against_the_router(tmp_path):
    metrics = json.loads((CASES / "metrics.json").read_text())
    metrics["5_2_route.json"]["detailedroute__route__drc_errors"] = 2
    metrics["5_2_route.json"]["detailedroute__antenna__violating__nets"] = 1
    metrics["6_report.json"]["finish__timing__drv__max_slew"] = 3
    drc = (CASES / "drc_two.rpt").read_text()
    out, _ = flow.figures(work_folder(tmp_path / "a", drc=drc, metrics=metrics))
    assert out["violations"] == 6
    with pytest.raises(flow.ReportError):   # the report shows 0, the router 2
        flow.figures(work_folder(tmp_path / "b", drc="", metrics=metrics))


@pytest.mark.parametrize("change", [
    lambda m: m["6_report.json"].pop("finish__timing__drv__max_cap"),
    lambda m: m.pop("3_5_place_dp.json"),
    lambda m: m["6_report.json"].update(finish__timing__drv__max_cap="n/a"),
    lambda m: m["6_report.json"].update(finish__timing__drv__max_cap=-1),
    lambda m: m["6_report.json"].update(finish__timing__hold__ws=0.25),   # the flow's worst disagrees
    lambda m: m["6_report.json"].pop("finish__timing__setup__ws"),
])
def test_missing_or_contradicting_metrics_fail(tmp_path, change):
    metrics = json.loads((CASES / "metrics.json").read_text())
    change(metrics)
    with pytest.raises(flow.ReportError):
        flow.figures(work_folder(tmp_path, metrics=metrics))


def test_missing_reports_fail(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / flow.SUBDIR / "6_corners.rpt").unlink()
    with pytest.raises(flow.ReportError):
        flow.figures(work)
    assert flow.main(["--reports", str(tmp_path / "nothing")]) == 1
