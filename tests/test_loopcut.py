"""Short tests of scripts/loopcut.py (flattening with the extraction's net names, and the gate cut) and of
benches/int1.py's reading of its deck's output: known answers on a small two-level cell, and failures
on a missing net, subcircuit or figure."""
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
sys.path.insert(0, str(HERE.parent / "benches"))
import loopcut  # noqa: E402
import int1 as int1_bench  # noqa: E402

CASE = (HERE / "cases" / "loopcut_small.spice").read_text()


def by_name(elements):
    return {e.name.lower(): e for e in elements}


def test_flatten_names_inner_nets_as_the_extraction_does():
    ports, elements = loopcut.flatten(CASE, "amp")
    assert ports == ["VDD", "VSS", "IN", "OUT"]
    e = by_name(elements)
    assert len(e) == 7
    assert e["xa_xm1"].nets == ["xa_x", "sa", "VDD", "VDD"]        # amp's own net SA is sa, xa/x is xa_x
    assert e["xnet_xrst"].nets == ["OUT", "xnet_rstb", "sa", "VSS"]
    assert e["xa_xm3"].params == ["L=2", "W=8", "m=2", "mult=2"]   # sizes and m pass through as written


def test_flatten_keeps_a_flat_netlist_as_it_is():
    ports, elements = loopcut.flatten(CASE, "amp")
    flat = loopcut.subckt("amp", ports, elements)
    again = loopcut.flatten(flat, "amp")[1]
    assert [(x.name, x.nets, x.params) for x in again] == [(x.name, x.nets, x.params) for x in elements]


def test_cut_moves_only_gates_on_the_net():
    text = CASE.replace(".ends amp\n", "Cw0 SA VSS 1e-15\n.ends amp\n", 1)
    out, counts = loopcut.cut_cell(text, "amp", "amp_brk", {"sa": "ga"})
    assert counts == {"sa": 1}
    lines = out.splitlines()
    assert lines[0] == ".subckt amp_brk VDD VSS IN OUT sa ga"
    assert "xa_XM1 xa_x ga VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=2" in lines
    assert "xnet_XRST OUT xnet_rstb sa VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2" in lines   # drain/source stay
    assert "xnet_XC1 OUT sa sky130_fd_pr__cap_mim_m3_1 W=10 L=10" in lines
    assert "Cw0 sa VSS 1e-15" in lines                                                         # wiring stays on sa


@pytest.mark.parametrize("gates, cell", [
    ({"xa_nothere": "g1"}, "amp"),     # no gate on that net
    ({"xnet_rstb": "sa"}, "amp"),      # the new net exists already
    ({"OUT": "g1"}, "amp"),            # a port, not a net inside
    ({"sa": "ga"}, "nosuch"),          # no such cell
])
def test_cut_fails_where_it_cannot_cut(gates, cell):
    with pytest.raises(loopcut.CutError):
        loopcut.cut_cell(CASE, cell, "brk", gates)


@pytest.mark.parametrize("bad", [
    CASE.replace("XA VDD VSS SA OUT amp_core", "XA VDD VSS SA OUT amp_core m=2"),   # parameters on a cell
    CASE.replace("XA VDD VSS SA OUT amp_core", "XA VDD VSS SA amp_core"),           # a port short
    CASE.replace("XM2 X X VSS VSS", "RM2 X X VSS VSS"),                             # an element it does not know
    CASE.replace(".ends amp_core", ""),                                             # cut short
])
def test_garbled_netlist_fails(bad):
    with pytest.raises(loopcut.CutError):
        loopcut.flatten(bad, "amp")


LOG = """v(op) = 2.5
cell_iq_ua = 271.192
pm_deg = 69.1353
ugf_mhz = 9.84929
ota_gain_db = 81.2602
cmfb_pm_deg = 111.422
cmfb_ugf_mhz = 6.70526
ota_gain_swing_db = 79.5617
"""


def test_bench_reads_its_figures():
    found, errors = int1_bench.figures(LOG)
    assert errors == []
    assert found["pm_deg"] == pytest.approx(69.1353) and found["ota_gain_swing_db"] == pytest.approx(79.5617)
    assert set(found) == set(int1_bench.FIGURES)


def test_bench_keeps_the_deck_errors():
    log = LOG.replace("pm_deg = 69.1353\n", "int1 bench error: differential loop\n").replace("= 79.5617", "= nan?x")
    found, errors = int1_bench.figures(log)
    assert "pm_deg" not in found and "ota_gain_swing_db" not in found
    assert len(errors) == 2


def test_bench_composes_its_deck_with_the_cut_copy():
    netlist = (HERE.parent / "blocks" / "int1.spice").read_text() + (HERE.parent / "blocks" / "ota2s.spice").read_text() \
        + (HERE.parent / "blocks" / "trimdac.spice").read_text()
    deck, counts = int1_bench.compose((HERE.parent / "benches" / "int1.sp").read_text(), "* header\n", netlist)
    assert counts == {"sa": 1, "sb": 1, "xota_sns": 1}
    assert ".subckt int1_brk VDD VSS IB IBD INP INN VCM FBP FBN RUN BREN RST B0 B1 B2 B3 B4 B5 B6 B7 OP ON " \
           "sa sb xota_sns ga gb gs" in deck
    assert "xota_xcore_XM2 xota_xcore_x ga xota_xcore_tail VDD" in deck
    assert "xota_xcore_XM12 xota_xcore_vcd gs xota_xcore_ct VSS" in deck
    with pytest.raises(Exception):
        int1_bench.compose("", "* header\n", netlist)


def test_bench_without_signoff_environment_fails(monkeypatch):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert int1_bench.main() == 1
