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


# A whole-driver deck's top level: the top cell, the board's ideal sources and its passives.
WHOLE_DECK = "\n".join([
    "title", ".subckt achene VDD OUTP", "R1 VDD inner 1", "VX inner 0 1", ".ends achene",
    "VSUP sup 0 dc 5", "RSPVDD sup pvddb 0.05", "EICM icm 0 VCM 0 1", "VSIGP inps icm 0",
    "RINP inps INP 100", "XDUT VDD OUTP", "+ achene", "CVCM VCM 0 1u",
    ".control", "R9 ctl 0 1", ".endc", ".end"])


def test_device_nodes_of_a_deck():
    assert settled.device_nodes(WHOLE_DECK) == {"sup", "pvddb", "inps", "inp", "vdd", "outp", "vcm"}


def test_device_nodes_of_a_flat_deck():
    deck = "\n".join(["title", "* XC a b c", "XINT1 VDD 0 o1p o1n int1 m=1", "XR3 o1p s2a 0",
                       "+ sky130_fd_pr__res_high_po_2p85 l = 437.7", "ES2A s2a 0 VH 0 1",
                       "XLIB ib2 ib2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4",
                       "MN d g s b nmos", "AIN [end] [d_en] achene_lin", ".end"])
    assert settled.device_nodes(deck) == {"vdd", "o1p", "o1n", "s2a", "ib2", "d", "g", "s", "b"}


def test_nodesets_take_instance_nodes_and_device_nodes():
    lines = settled.nodesets(settled.parse_print_all(GOOD_OP), WHOLE_DECK).splitlines()
    assert len(lines) == 121
    assert ".nodeset v(xdut.n7)=0.07" in lines
    assert ".nodeset v(outp)=2.7653850835e-09" in lines
    # icm sits between ideal sources only; branches and device-internal nodes carry a '#'
    assert not any("#" in line or "icm" in line or "outn" in line for line in lines)


def test_nodesets_of_a_flat_deck():
    op = settled.parse_print_all("\n".join([f"xint1.n{i} = 1" for i in range(100)]
                                            + ["o1p = 2.5", "s2a = 2.5", "icm = 2.5", "vh = 2.5"]))
    deck = "title\nXR3 o1p s2a 0 sky130_fd_pr__res_high_po_2p85 l=437.7\nES2A s2a 0 VH 0 1\n.end\n"
    lines = settled.nodesets(op, deck).splitlines()
    assert len(lines) == 102
    assert ".nodeset v(o1p)=2.5" in lines and ".nodeset v(s2a)=2.5" in lines


def test_nodesets_of_a_truncated_operating_point_fail():
    with pytest.raises(settled.SettledError):
        settled.nodesets(settled.parse_print_all("xdut.a = 1\nxdut.b = 2\noutp = 1\n"), WHOLE_DECK)


def test_saves_analyses_and_control_go_continuations_too():
    deck = "\n".join(["title", ".subckt x a", "R1 a 0 1", ".ends x", ".save v(a)", "+ v(b) i(c)",
                      "R2 b 0 1", ".tran 1n 1u", ".control", "run", "wrdata f v(a)", ".endc", ".end"])
    out = settled._without_saves_and_control(deck).splitlines()
    assert out == ["title", ".subckt x a", "R1 a 0 1", ".ends x", "R2 b 0 1"]


def test_every_dropped_card_takes_its_continuations():
    deck = "\n".join(["title", "R1 a 0 1", "+ m=2", ".tran 5n 339u", "+ 0 100n", "R2 b 0 1",
                      ".meas tran x avg v(a)", "+ from=1u to=2u", ".options reltol=1e-3", "+ abstol=1e-9",
                      ".print tran v(a)", "+ v(b)", ".control", "run", ".endc", "+ stray", ".ends x",
                      ".end", "+ after"])
    out = settled._without_saves_and_control(deck).splitlines()
    assert out == ["title", "R1 a 0 1", "+ m=2", "R2 b 0 1", ".options reltol=1e-3", "+ abstol=1e-9",
                   ".ends x"]


def test_unclosed_control_fails():
    with pytest.raises(settled.SettledError):
        settled._without_saves_and_control("title\nR1 a 0 1\n.control\nrun\n")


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


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a b nosuch", "Fatal error", "doAnalyses: TRAN:  Timestep too small",
    "tran simulation(s) aborted", "Transient op finished successfully",
    "Instance: acal   Message: Warning: mismatched XSPICE/co-simulator input counts: 6/0."])
def test_bad_log_lines(line):
    assert settled.BAD_LOG.search(line)


@pytest.mark.parametrize("line", ["Note: Dynamic gmin stepping completed", "Using KLU as Direct Linear Solver",
                                  "Warning: redefinition of .subckt trimdac, ignored"])
def test_ordinary_log_lines(line):
    assert not settled.BAD_LOG.search(line)


def test_operating_point_options_follow_the_deck(monkeypatch, tmp_path):
    # pass 1's own .option cards come after the deck's (the later card wins) and go no further
    seen = {}

    def fake_run(text, folder, name):
        seen["text"] = text
        (Path(folder) / f"{name}_all.txt").write_text("v(a) = 1.0\n")

    monkeypatch.setattr(settled, "run_ngspice", fake_run)
    deck = "title\n.option pivrel=1e-3\nR1 a 0 1k\n.tran 1n 1u\n.end\n"
    op = settled.operating_point(deck, tmp_path, "op", ".option pivrel=1e-2")
    text = seen["text"]
    assert op == {"v(a)": 1.0}
    assert text.index(".option pivrel=1e-3") < text.index(".option pivrel=1e-2") < text.index("op\n")
    settled.operating_point(deck, tmp_path, "op")
    assert ".option pivrel=1e-2" not in seen["text"]
