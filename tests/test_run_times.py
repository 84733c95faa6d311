"""Short tests of scripts/run_times.py on run folders with known file times."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import run_times  # noqa: E402


def make_run(folder, start, end, extra=()):
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", end), *extra):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))


def test_spans_add_up_per_bench(tmp_path):
    make_run(tmp_path / "tone" / "tt", 1000, 1000 + 600)
    make_run(tmp_path / "tone" / "ss_cold", 1000, 1000 + 1200, extra=(("post.log", 1000 + 1260),))
    make_run(tmp_path / "int1" / "tt", 50, 80)
    rows = run_times.table(tmp_path)
    assert rows["tone"] == (2, 600 + 1260, 1260)
    assert rows["int1"] == (1, 30, 30)


def test_longest_is_the_larger_in_either_order(tmp_path):
    make_run(tmp_path / "a" / "tt", 0, 100)
    make_run(tmp_path / "a" / "ff", 0, 300)
    make_run(tmp_path / "b" / "tt", 0, 300)
    make_run(tmp_path / "b" / "ff", 0, 100)
    rows = run_times.table(tmp_path)
    assert rows["a"][2] == rows["b"][2] == 300


def test_a_command_benchs_work_folders_belong_to_its_run(tmp_path):
    # psrr/tt holds its deck and log, and the model's runs in folders of their own, written later
    make_run(tmp_path / "psrr" / "tt", 0, 420)
    make_run(tmp_path / "psrr" / "tt" / "model_hbridge_hi", 430, 440)
    make_run(tmp_path / "psrr" / "tt" / "psrr", 445, 460)
    make_run(tmp_path / "psrr" / "ss_cold", 0, 300)
    assert run_times.table(tmp_path)["psrr"] == (2, 460 + 300, 460)


def test_a_link_counts_by_its_own_time(tmp_path):
    target = tmp_path / "model.vvp"
    target.write_text("x")
    os.utime(target, (0, 0))
    make_run(tmp_path / "spec" / "cal" / "tt", 5000, 5400)
    link = tmp_path / "spec" / "cal" / "tt" / "cosim1"
    link.symlink_to(target)
    os.utime(link, (5000, 5000), follow_symlinks=False)
    assert run_times.table(tmp_path / "spec")["cal"] == (1, 400, 400)


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(run_times.RunTimesError):
        run_times.table(tmp_path / "absent")
    with pytest.raises(run_times.RunTimesError):
        run_times.table(tmp_path)
    (tmp_path / "cal" / "tt").mkdir(parents=True)
    (tmp_path / "cal" / "tt" / "run.sp").write_text("x")
    with pytest.raises(run_times.RunTimesError):
        run_times.table(tmp_path)
    assert run_times.main(["run_times.py", str(tmp_path / "absent")]) == 1
