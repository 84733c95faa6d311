"""Short tests of scripts/merge_extracted.py on a small hand-written netlist in Magic's form: parallel
identical devices become one with m (and mult = m), devices that differ in a net, a size or the model
stay apart, wiring capacitors between the same two nets add, and a garbled or missing input fails."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
import merge_extracted as mx  # noqa: E402

CASE = (HERE / "cases" / "merge_small.spice").read_text()


def devices(text):
    """{name: (nets, model, params)} of the X lines."""
    out = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            pos = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            out[words[0]] = (pos[:-1], pos[-1], params)
    return out


def caps(text):
    return {tuple(sorted((m[2], m[3]))): float(m[4]) for m in re.finditer(r"(?m)^(C\S+) (\S+) (\S+) (\S+)$", text)}


@pytest.fixture(scope="module")
def merged():
    text, summary = mx.merge(CASE, "cellx")
    return text, summary, devices(text)


def test_parallel_units_become_one_device_with_m_and_mult(merged):
    _, summary, d = merged
    # X0, X1 and X2 (X2 written the other way round) are the same unit of three
    nets, model, p = d["X0"]
    assert nets == ["D7", "IB", "m7", "VSS"] and model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert p["m"] == "3" and float(p["mult"]) == pytest.approx(3.0)
    # each unit's drain is 0.29 and its source 0.145 once X2 is turned round: the mean, not the sum
    assert float(p["ad"]) == pytest.approx(0.29) and float(p["as"]) == pytest.approx(0.145)
    assert float(p["pd"]) == pytest.approx(2.58) and float(p["ps"]) == pytest.approx(1.29)
    assert "X1" not in d and "X2" not in d
    assert summary["devices_in"] == 14


def test_devices_differing_in_a_net_size_or_model_stay_apart(merged):
    _, _, d = merged
    for name in ("X3", "X4", "X5", "X6"):     # gate G; w = 2; l = 8; pfet
        assert name in d and "m" not in d[name][2], name
    assert d["X4"][2]["w"] == "2" and d["X5"][2]["l"] == "8"


def test_mim_units_merge_only_with_the_same_plate_order(merged):
    _, _, d = merged
    assert d["X7"][0] == ["OUT", "sa"] and d["X7"][2]["m"] == "2" and float(d["X7"][2]["mult"]) == 2.0
    assert d["X9"][0] == ["sa", "OUT"] and "m" not in d["X9"][2]
    assert "X8" not in d


def test_resistors_merge_either_way_round_and_series_ones_stay(merged):
    _, _, d = merged
    assert d["X10"][2]["m"] == "2" and "X11" not in d
    assert "X12" in d and "m" not in d["X12"][2]


def test_lone_device_is_kept_as_written(merged):
    _, _, d = merged
    assert d["X13"][2]["as"] == "2.5k" and d["X13"][0] == ["VSS"] * 4


def test_capacitors_between_the_same_nets_add_and_none_is_lost(merged):
    text, summary, _ = merged
    c = caps(text)
    assert c[("D7", "VSS")] == pytest.approx(4.0e-15)
    assert c[("OUT", "sa")] == pytest.approx(2.0e-13) and c[("G", "IB")] == pytest.approx(3e-17)
    assert sum(c.values()) == pytest.approx(1.5e-15 + 2.5e-15 + 2.0e-13 + 3e-17)
    assert summary["caps_in"] == 4 and summary["caps_out"] == 3


def test_subckt_line_and_ports_are_kept(merged):
    text, _, _ = merged
    assert ".subckt cellx VDD VSS IB D7 G OUT" in text.splitlines()
    assert text.rstrip().endswith(".ends cellx")


def test_units_that_already_carry_m_keep_their_statistics():
    text = (".subckt c A B G S\n"
            "X0 A G S S sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 m=2 mult=2\n"
            "X1 A G S S sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16\n.ends c\n")
    p = devices(mx.merge(text)[0])["X0"][2]
    assert p["m"] == "3" and float(p["mult"]) == pytest.approx(3.0)


@pytest.mark.parametrize("bad", [
    CASE.replace("X3 D7 G m7 VSS", "X3 D7 G m7"),                       # a MOSFET with three nets
    CASE.replace("w=2 l=16", "w=two l=16"),                             # not a number
    CASE.replace("Cw3 G IB 3e-17", "Cw3 G IB"),                         # a capacitor without a value
    CASE.replace("Cw3 G IB 3e-17", "R1 G IB 1k"),                       # an element it does not know
    CASE.replace("sky130_fd_pr__pfet_g5v0d10v5", "mystery_device"),     # an unknown model
    CASE.replace(".ends cellx\n", ""),                                  # cut short
    CASE + ".subckt other A\n.ends other\n",                           # two cells
    "* nothing\n",
])
def test_garbled_input_fails(bad):
    with pytest.raises(mx.MergeError):
        mx.merge(bad, "cellx")


def test_wrong_cell_fails():
    with pytest.raises(mx.MergeError):
        mx.merge(CASE, "int1")


def test_command_line_missing_input_fails_and_good_input_writes(tmp_path):
    script = HERE.parent / "scripts" / "merge_extracted.py"
    done = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), str(tmp_path / "o.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "o.spice").exists()
    done = subprocess.run([sys.executable, str(script), str(HERE / "cases" / "merge_small.spice"),
                           str(tmp_path / "o.spice"), "--cell", "cellx"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "14 devices -> 10" in done.stdout
    assert len(devices((tmp_path / "o.spice").read_text())) == 10
