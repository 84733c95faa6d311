"""Short tests of benches/logic.py's reading of Icarus output, on outputs in tests/cases/logic/."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
OK = (CASES / "cal_ok.log").read_text()
MISS = (CASES / "reset_miss.log").read_text()


def test_a_finished_case_is_read():
    checks = logic.parse_case(OK, "code_165")
    assert len(checks) == 16 and all(ok for _, ok, _ in checks)
    assert ("cal_code", True, "trim 165, reference 165 for an offset of 37.000 LSB") in checks


def test_a_failed_check_is_read_as_failed():
    checks = logic.parse_case(MISS, "pok_fall_from_high")
    assert [(n, ok) for n, ok, _ in checks] == [("reaches_run", True), ("code", True), ("no_x_after_reset", False)]


@pytest.mark.parametrize("text, case, rc", [
    ((CASES / "cal_unfinished.log").read_text(), "code_165", 0),   # cut short: no END line
    ((CASES / "cal_vvp_error.log").read_text(), "code_165", 0),    # Icarus reported an error
    (OK, "code_165", 1),                                          # the simulator's exit status
    (OK, "code_128", 0),                                          # another case's output
    (OK.replace("checks=16 failed=0", "checks=17 failed=0"), "code_165", 0),   # tally disagrees
    (OK.replace("cal_code PASS", "cal_code FAIL"), "code_165", 0),            # tally disagrees
    (OK.replace("cal_code PASS", "cal_code MAYBE"), "code_165", 0),           # garbled check
    (OK + "CHECK code_165 late PASS\n", "code_165", 0),                       # a check after END
    (OK.replace("cal_t_cal", "cal_done"), "code_165", 0),                     # a check twice
    ("CASE code_165 TIMEOUT at 1600000 ns\n", "code_165", 0),
    ("", "code_165", 0),
])
def test_unfinished_crashed_or_garbled_runs_fail(text, case, rc):
    with pytest.raises(logic.BenchError):
        logic.parse_case(text, case, rc)


def test_listed_misses_are_kept_apart_from_failures():
    results = {("reset", "pok_fall_from_high"): logic.parse_case(MISS, "pok_fall_from_high")}
    listed = {("reset", "pok_fall_from_high", "no_x_after_reset"): "reason"}
    failures, lines = logic.judge(results, listed)
    assert failures == 0 and any(line.startswith("# miss: reset pok_fall_from_high") for line in lines)
    # unlisted, the same failed check counts
    failures, _ = logic.judge(results, {})
    assert failures == 1
    # a listed miss that passes is noted, not counted
    listed_pass = {("reset", "pok_fall_from_high", "code"): "reason"}
    failures, lines = logic.judge(results, listed_pass)
    assert failures == 1 and any("listed miss now passes" in line for line in lines)
    # a listed miss whose check did not run counts as a failure
    failures, _ = logic.judge(results, {**listed, ("reset", "pok_fall_from_high", "no_such_check"): "r"})
    assert failures == 1


def test_failures_sum_over_cases():
    results = {("reset", "pok_fall_from_high"): logic.parse_case(MISS, "pok_fall_from_high"),
               ("cal", "code_165"): logic.parse_case(OK.replace("cal_code PASS", "cal_code FAIL")
                                                     .replace("failed=0", "failed=1"), "code_165")}
    failures, _ = logic.judge(results, {})
    assert failures == 2


def test_every_listed_miss_names_a_case_the_bench_runs():
    for build, case, _ in logic.MISSES:
        assert (build, case) in logic.CASES


def test_a_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(logic.BUILDS, "cal", (tmp_path / "none.sv", [], []))
    assert logic.main(["--build", str(tmp_path)]) == 1
