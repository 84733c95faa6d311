"""Tests of benches/settled.py: the operating-point parsing, the nodesets, the deck surgery and the
start check of the two-pass whole-driver runs."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settled  # noqa: E402

GOOD_OP = "\n".join(
    [f"xdut.n{i} = {i * 0.01:.10e}" for i in range(120)]
    + ["outp = 2.7653850835e-09", "outn = 2.7652985554e-09", "vivdd#branch = 2.5976139124e-05",
       "vipvdd#branch = 1.2470380284e-08", "m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5#body = 1.0e-19",
       "icm = 2.5"])


def test_print_all_known_values_and_case():
    op = settled.parse_print_all("XDUT.VCM = 2.5e+00\noutp = -1.25e-3\n")
    assert op == {"xdut.vcm": 2.5, "outp": -1.25e-3}


@pytest.mark.parametrize("text", ["", "outp 2.5\n", "outp = 2.5 V extra\n", "outp = nan-ish\n"])
def test_print_all_garbled_or_empty_fails(text):
    with pytest.raises(settled.SettledError):
        settled.parse_print_all(text)


def test_nodesets_take_only_top_cell_nodes():
    lines = settled.nodesets(settled.parse_print_all(GOOD_OP)).splitlines()
    assert len(lines) == 120
    assert ".nodeset v(xdut.n7)=0.07" in lines
    assert not any("#" in line or "icm" in line or "outp" in line for line in lines)


def test_nodesets_of_a_truncated_operating_point_fail():
    with pytest.raises(settled.SettledError):
        settled.nodesets(settled.parse_print_all("xdut.a = 1\nxdut.b = 2\n"))


def test_saves_analyses_and_control_go_continuations_too():
    deck = "\n".join(["title", ".subckt x a", "R1 a 0 1", ".ends x", ".save v(a)", "+ v(b) i(c)",
                      "R2 b 0 1", ".tran 1n 1u", ".control", "run", "wrdata f v(a)", ".endc", ".end"])
    out = settled._without_saves_and_control(deck).splitlines()
    assert out == ["title", ".subckt x a", "R1 a 0 1", ".ends x", "R2 b 0 1"]


def record(outp=2.77e-9, ivdd=2.6e-5, ipvdd=1.25e-8):
    return {"v(outp)": np.array([outp, 1.0]), "v(outn)": np.array([2.77e-9, 1.0]),
            "i(vivdd)": np.array([ivdd, 1e-3]), "i(vipvdd)": np.array([ipvdd, 1e-3])}


def test_start_check_passes_the_same_state():
    settled.check_start(settled.parse_print_all(GOOD_OP), record())


@pytest.mark.parametrize("kwargs", [{"outp": 3.556}, {"ivdd": 0.671}, {"ipvdd": 2.05},
                                    {"outp": 2e-3}, {"ivdd": 2.6e-5 + 1.6e-6}])
def test_start_check_fails_a_false_state(kwargs):
    with pytest.raises(settled.SettledError):
        settled.check_start(settled.parse_print_all(GOOD_OP), record(**kwargs))


def test_start_check_reads_other_recorded_nodes():
    op = settled.parse_print_all(GOOD_OP + "\nvcm = 2.4999986795e+00")
    data = record()
    data["v(vcm)"] = np.array([2.4999986795, 2.5])
    settled.check_start(op, data)
    data["v(vcm)"] = np.array([2.459, 2.5])
    with pytest.raises(settled.SettledError):
        settled.check_start(op, data)


def test_start_check_without_a_vector_fails():
    data = record()
    del data["i(vipvdd)"]
    with pytest.raises(settled.SettledError):
        settled.check_start(settled.parse_print_all(GOOD_OP), data)


def test_missing_include_fails(tmp_path):
    with pytest.raises(settled.SettledError):
        settled.expand_includes(".include $ROOT/benches/no_such_file.spice\n")


def test_deck_that_sets_bypass_fails():
    with pytest.raises(settled.SettledError):
        settled.expand("title\n.option bypass=1\nR1 a 0 1\n", "* header", "cells.spice")


def test_signoff_parameters_follow_the_deck_defaults(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    header = "* tt\n.option klu\n.param vdd=4.5\n.param duty=0.45\n"
    deck = settled.expand("title\n.param duty=0.5\nR1 a 0 1\n.end\n", header, "cells.spice")
    lines = deck.splitlines()
    assert lines[-1] == ".end"
    assert lines.index(".param duty=0.5") < len(lines) - 1 - lines[::-1].index(".param duty=0.45")
    assert lines[-3:] == [".param vdd=4.5", ".param duty=0.45", ".end"]


def test_deck_without_end_fails():
    with pytest.raises(settled.SettledError):
        settled.expand("title\nR1 a 0 1\n", "* header\n.param vdd=5\n", "cells.spice")
