#!/usr/bin/env python3
"""flow: calctl through the kit's stock OpenROAD-flow-scripts on sky130_fd_sc_hd (flow/config.mk,
flow/constraint.sdc), then its figures from the flow's own reports:

  violations      routing DRC (5_route_drc.rpt and the router's count), antenna nets and pins after
                  routing, placement violations, and the final report's slew, capacitance, fanout,
                  setup and hold violation counts and error count (6_report.json)
  setup_slack_ns  worst setup slack (recovery included) over the slow and fast corners, derated 5 %
  hold_slack_ns   worst hold slack (removal included) over the same, from 6_corners.rpt (written by
                  flow/corners.tcl in the final report step) and checked against 6_report.json

A missing or unparsed report, a flow that stops, or two reports that disagree fail (exit 1).
  python3 flow/run.py [--work DIR]      run the flow in DIR (default $SIGNOFF_DIR/orfs, else build/flow)
  python3 flow/run.py --reports DIR     read the reports of a finished run in DIR only
"""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SUBDIR = Path("sky130hd") / "calctl" / "base"
CORNERS = ("slow", "fast")

# Counts in the flow's metrics (logs/.../*.json) that are violations: (file, key)
VIOLATION_METRICS = [
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("5_2_route.json", "detailedroute__antenna__violating__pins"),
    ("3_5_place_dp.json", "detailedplace__design__violations"),
    ("5_3_fillcell.json", "design__violations"),
    ("6_report.json", "finish__timing__drv__max_slew"),
    ("6_report.json", "finish__timing__drv__max_cap"),
    ("6_report.json", "finish__timing__drv__max_fanout"),
    ("6_report.json", "finish__timing__drv__setup_violation_count"),
    ("6_report.json", "finish__timing__drv__hold_violation_count"),
    ("6_report.json", "finish__flow__errors__count"),
]

NUM = r"(-?\d+\.\d+)"
# endpoint (cell)  required  actual  slack (verdict): slack = required - actual (setup), actual - required (hold)
SLACK_LINE = re.compile(rf"\s{NUM}\s+{NUM}\s+{NUM}\s+\((MET|VIOLATED)\)\s*$")
CORNER_HEADER = re.compile(r"^== corner (\S+) (max|min)\s*$")


class ReportError(Exception):
    """A report missing, empty, garbled or contradicting another."""


def parse_corners(text, corners=CORNERS):
    """Worst slack of each (corner, 'max'|'min') in flow/corners.tcl's report: every section that the
    corners need must be there with at least one endpoint, and every endpoint line must parse."""
    worst = {}
    section = None
    for line in text.splitlines():
        m = CORNER_HEADER.match(line)
        if m:
            section = (m.group(1), m.group(2))
            if section in worst:
                raise ReportError(f"corner section {section} twice")
            worst[section] = None
            continue
        if "(MET)" in line or "(VIOLATED)" in line:
            m = SLACK_LINE.search(line)
            if not m or section is None:
                raise ReportError(f"unparsed endpoint line: {line.strip()!r}")
            required, actual, slack = (float(m.group(i)) for i in (1, 2, 3))
            if (slack < 0) != (m.group(4) == "VIOLATED"):
                raise ReportError(f"slack sign and verdict disagree: {line.strip()!r}")
            expect = required - actual if section[1] == "max" else actual - required
            if abs(expect - slack) > 2e-3:
                raise ReportError(f"slack is not required minus actual: {line.strip()!r}")
            worst[section] = slack if worst[section] is None else min(worst[section], slack)
        elif line.strip().startswith("No paths found"):
            raise ReportError(f"no paths in section {section}")
    for corner in corners:
        for delay in ("max", "min"):
            if worst.get((corner, delay)) is None:
                raise ReportError(f"no endpoint for corner {corner} {delay}")
    return worst


def count_drc(text):
    """Violations in the detailed router's DRC report (one 'violation type:' line each). An empty
    report is a clean one; any other line must belong to a violation's record."""
    count = 0
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        if s.startswith("violation type:"):
            count += 1
        elif count == 0 or not re.match(r"^(srcs:|bbox\s*=|cuts:|layer:|type:|comment:)", s):
            raise ReportError(f"unparsed DRC report line: {s!r}")
    return count


def metric(metrics, fname, key):
    """One count from the flow's metrics: a whole non-negative number."""
    try:
        value = metrics[fname][key]
    except KeyError:
        raise ReportError(f"{fname}: no metric {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
        raise ReportError(f"{fname}: {key} = {value!r} is not a count")
    return int(value)


def figures(work):
    """The bench's figures from the reports under the work folder."""
    reports = Path(work) / "reports" / SUBDIR
    logs = Path(work) / "logs" / SUBDIR
    metrics = {}
    for fname in {f for f, _ in VIOLATION_METRICS}:
        path = logs / fname
        try:
            metrics[fname] = json.loads(path.read_text())
        except (OSError, ValueError) as err:
            raise ReportError(f"{path}: {err}") from None
    try:
        drc_text = (reports / "5_route_drc.rpt").read_text()
        corners_text = (reports / "6_corners.rpt").read_text()
    except OSError as err:
        raise ReportError(str(err)) from None

    drc = count_drc(drc_text)
    if drc != metric(metrics, "5_2_route.json", "detailedroute__route__drc_errors"):
        raise ReportError("5_route_drc.rpt and the router's DRC count disagree")
    counts = {key: metric(metrics, f, key) for f, key in VIOLATION_METRICS}
    worst = parse_corners(corners_text)
    setup = min(worst[(c, "max")] for c in CORNERS)
    hold = min(worst[(c, "min")] for c in CORNERS)
    # the flow's own worst slacks (every corner at once) must be the same endpoints
    final = metrics["6_report.json"]
    for key, mine in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        theirs = final.get(key)
        if not isinstance(theirs, (int, float)) or abs(theirs - mine) > 1e-3:
            raise ReportError(f"6_report.json {key} = {theirs!r} against {mine} in 6_corners.rpt")
    out = {"violations": sum(counts.values()), "setup_slack_ns": setup, "hold_slack_ns": hold}
    for c in CORNERS:
        out[f"setup_slack_{c}_ns"] = worst[(c, "max")]
        out[f"hold_slack_{c}_ns"] = worst[(c, "min")]
    return out, counts


def run_flow(work):
    """The stock flow from nothing in `work`; its output in work/flow.log."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise ReportError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise ReportError("PDK_ROOT is not set")
    for tool in ("yosys", "openroad", "klayout", "make"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} is not installed")
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    tmp = tempfile.mkdtemp(prefix="af", dir="/tmp")  # yosys-abc hangs under a long TMPDIR
    env = dict(os.environ, TMPDIR=tmp, TERM=os.environ.get("TERM") or "dumb")
    cmd = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", "NUM_CORES=2"]
    try:
        with open(work / "flow.log", "w") as log:
            rc = subprocess.run(cmd, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    if rc != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
        raise ReportError("the flow stopped (exit %d):\n%s" % (rc, "\n".join(tail)))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", help="the flow's work folder")
    ap.add_argument("--reports", help="read the reports of a finished run in this work folder")
    args = ap.parse_args(argv)
    try:
        if args.reports:
            work = Path(args.reports)
        else:
            sdir = os.environ.get("SIGNOFF_DIR")
            work = Path(args.work) if args.work else (Path(sdir) / "orfs" if sdir else ROOT / "build" / "flow")
            run_flow(work)
        out, counts = figures(work)
    except ReportError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    for key, value in counts.items():
        print(f"# {key}: {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# CPU time of the flow: {cpu.ru_utime + cpu.ru_stime:.0f} s")
    for name, value in out.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
