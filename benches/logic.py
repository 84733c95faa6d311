#!/usr/bin/env python3
"""logic: calctl's self-checking bench around the real-number model (benches/logic/cal_tb.sv) and
its reset test (benches/logic/reset_tb.sv) in Icarus, one simulation a case.

Prints `failures = N`, the failed checks summed over every case, less the listed misses (MISSES:
cases kept in the bench that today's calctl is known to fail, each with its reason and its pending
row); a listed miss that fails is printed as `miss:`, one that passes as `listed miss now passes:`.
A compile error, a missing file, an Icarus error or crash, a case that does not finish (no END
line, a time-out), or a CHECK count that disagrees with the case's own tally fails the bench
(exit 1): never a pass, a zero or a skip.
  python3 benches/logic.py [--build DIR]   (default $SIGNOFF_DIR/logic, else build/logic)
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB_DIR = ROOT / "benches" / "logic"
RTL = [ROOT / "rtl" / "calctl.sv"]
MODEL = [ROOT / "model" / f for f in ("int1.sv", "trimdac.sv", "signcmp.sv")]

# Builds: name -> (top file, sources, iverilog -P overrides)
BUILDS = {
    "reset": (TB_DIR / "reset_tb.sv", RTL, []),
    "cal": (TB_DIR / "cal_tb.sv", RTL + MODEL, []),
    # the trim DAC with a 1.5 LSB step at mid code (bit 7 half an LSB heavy): DR4's step error
    "cal_step": (TB_DIR / "cal_tb.sv", RTL + MODEL, ["cal_tb.E7=0.00390625"]),
}

CASES = [
    ("reset", c) for c in ("en_fall_running", "en_fall_stopped", "en_fall_from_high", "en_low_from_zero",
                           "pok_low_from_zero", "pok_fall_from_high")
] + [
    ("cal", c) for c in (
        "code_128", "code_165", "code_91", "code_255", "code_0",
        "between_165_3", "between_91_7", "between_128_45", "between_128_55", "between_0_4",
        "beyond_top", "beyond_bottom",
        "en_again", "en_fall_start", "en_fall_cal", "en_fall_run",
        "pok_fall_idle", "pok_fall_start", "pok_fall_cal", "pok_fall_muted", "pok_fall_run",
        "vok_late", "vok_fall_cal",
        "mute_retrim", "mute_in_run", "mute_pulse_in_cal",
        "clk_stop_start", "clk_stop_cal", "clk_stop_muted", "clk_stop_run",
        "powerup_idle", "powerup_start", "powerup_cal", "powerup_muted", "powerup_run")
] + [
    ("cal_step", c) for c in ("step_inside", "step_below", "step_above")
]

R32 = ("R3-2, not built: calctl has no power-on reset and pok is a synchronous input, not an "
       "asynchronous reset (signoff/pending: logic_powerup)")
# (build, case, check) -> reason
MISSES = {
    ("reset", "pok_low_from_zero", "no_x_after_reset"): R32,
    ("reset", "pok_fall_from_high", "no_x_after_reset"): R32,
    ("cal", "powerup_start", "first_start_16_clocks"): R32,
    ("cal", "powerup_cal", "first_8_steps"): R32,
    ("cal", "powerup_cal", "first_code"): R32,
    ("cal", "powerup_cal", "first_residual_dr4"): R32,
    ("cal", "powerup_muted", "no_done_or_run_at_power_up"): R32,
    ("cal", "powerup_muted", "first_8_steps"): R32,
    ("cal", "powerup_muted", "first_code"): R32,
    ("cal", "powerup_run", "no_done_or_run_at_power_up"): R32,
    ("cal", "powerup_run", "first_8_steps"): R32,
    ("cal", "powerup_run", "first_code"): R32,
    ("cal", "powerup_run", "first_residual_dr4"): R32,
}

CHECK_LINE = re.compile(r"^CHECK (\S+) (\S+) (PASS|FAIL)(?: (.*))?$")
END_LINE = re.compile(r"^CASE (\S+) END checks=(\d+) failed=(\d+)$")
BAD_LINE = re.compile(r"ERROR|FATAL|TIMEOUT|Segmentation|Abort", re.IGNORECASE)


class BenchError(Exception):
    """A run that cannot be judged: it failed to build, crashed or did not finish."""


def parse_case(text, case, returncode=0):
    """The checks of one case's output: a list of (check, passed, detail). The output must name the
    case in every line, end with its END line, and agree with that line's tally."""
    if returncode != 0:
        raise BenchError(f"{case}: the simulation exited with {returncode}")
    checks = []
    end = None
    for line in text.splitlines():
        if BAD_LINE.search(line):
            raise BenchError(f"{case}: {line.strip()}")
        m = CHECK_LINE.match(line)
        if m:
            if m.group(1) != case:
                raise BenchError(f"{case}: a check of case {m.group(1)}")
            if end is not None:
                raise BenchError(f"{case}: a check after the END line")
            checks.append((m.group(2), m.group(3) == "PASS", m.group(4) or ""))
            continue
        m = END_LINE.match(line)
        if m:
            if m.group(1) != case or end is not None:
                raise BenchError(f"{case}: unexpected END line {line.strip()!r}")
            end = (int(m.group(2)), int(m.group(3)))
            continue
        if line.startswith("CHECK") or line.startswith("CASE") and " END" in line:
            raise BenchError(f"{case}: unparsed line {line.strip()!r}")
    if end is None:
        raise BenchError(f"{case}: the run did not finish (no END line)")
    failed = sum(1 for _, ok, _ in checks if not ok)
    if end != (len(checks), failed) or not checks:
        raise BenchError(f"{case}: {len(checks)} checks ({failed} failed) against the END line's {end}")
    names = [name for name, _, _ in checks]
    if len(set(names)) != len(names):
        raise BenchError(f"{case}: a check reported twice")
    return checks


def judge(results, misses=MISSES):
    """results: {(build, case): [(check, passed, detail)]}. Returns (failures, lines): failed checks
    not listed as misses, and the report's lines."""
    failures = 0
    lines = []
    seen = set()
    for (build, case), checks in results.items():
        for check, ok, detail in checks:
            key = (build, case, check)
            if key in misses:
                seen.add(key)
                if ok:
                    lines.append(f"# listed miss now passes: {build} {case} {check}: {detail}")
                else:
                    lines.append(f"# miss: {build} {case} {check}: {detail} ({misses[key]})")
            elif not ok:
                failures += 1
                lines.append(f"# FAIL {build} {case} {check}: {detail}")
    # a listed miss whose check did not run (the case went another way, or the list names a check
    # that does not exist) is a failure
    for key in misses:
        if key not in seen and (key[0], key[1]) in results:
            failures += 1
            lines.append(f"# FAIL {' '.join(key)}: a listed miss whose check did not run")
    return failures, lines


def build(build_dir, name):
    top, sources, params = BUILDS[name]
    for f in [top, TB_DIR / "checks.svh", *sources]:
        if not f.is_file():
            raise BenchError(f"missing file {f}")
    out = build_dir / f"{name}.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-I", str(TB_DIR), "-o", str(out)]
    cmd += [f"-P{p}" for p in params] + [str(f) for f in sources] + [str(top)]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0 or not out.is_file():
        raise BenchError(f"iverilog {name}: {res.stdout}{res.stderr}")
    return out


def run_case(vvp_file, case):
    # bounded inside by its own simulated time-out (cal_tb 400 clocks, reset_tb 200); the wall
    # limit only catches a hung simulator, which fails
    try:
        res = subprocess.run(["vvp", "-n", str(vvp_file), f"+case={case}"], capture_output=True,
                             text=True, timeout=600, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{case}: vvp hung") from None
    return res.stdout + res.stderr, res.returncode


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", help="folder for the compiled benches")
    args = ap.parse_args(argv)
    sdir = os.environ.get("SIGNOFF_DIR")
    build_dir = Path(args.build) if args.build else (Path(sdir) / "logic" if sdir else ROOT / "build" / "logic")
    build_dir.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        vvps = {name: build(build_dir, name) for name in BUILDS}
        results = {}
        for name, case in CASES:
            text, rc = run_case(vvps[name], case)
            (build_dir / f"{name}-{case}.log").write_text(text)
            results[(name, case)] = parse_case(text, case, rc)
        failures, lines = judge(results)
    except BenchError as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1
    n_checks = sum(len(c) for c in results.values())
    n_miss = sum(1 for l in lines if l.startswith("# miss:"))
    for line in lines:
        print(line)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {len(results)} cases, {n_checks} checks, {n_miss} listed misses; "
          f"CPU time of the simulations: {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"checks = {n_checks}")
    print(f"listed_misses = {n_miss}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
