"""Short tests of scripts/netlist.py: the right branch gets the right factor, in both polarities,
and a netlist without the branch fails."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import netlist  # noqa: E402

CASE = (Path(__file__).resolve().parent / "cases" / "int_small.spice").read_text()


def values(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"(?im)^(x\w+) .*?\sl=(\S+)", text)}


def scaled(a, b, c, pair=("sa", "sb")):
    return values(netlist.scale_integrator(CASE, "intx", pair, ["FBP", "FBN"], ["OP", "ON"], a, b, c))


def test_each_branch_gets_its_own_factor_and_sign():
    v = scaled(0.01, 0.02, 0.05)
    assert v["XR1A"] == pytest.approx(99.0) and v["XR1B"] == pytest.approx(99.0)    # sa: 1 - a
    assert v["XR1C"] == pytest.approx(99.0) and v["XR1D"] == pytest.approx(99.0)    # the parallel chain too
    assert v["XR2A"] == pytest.approx(101.0) and v["XR2B"] == pytest.approx(101.0)  # sb: 1 + a
    assert v["XRF1"] == pytest.approx(392.0) and v["XRF2"] == pytest.approx(392.0)  # sa: 1 - b
    assert v["XRF3"] == pytest.approx(408.0) and v["XRF4"] == pytest.approx(408.0)  # sb: 1 + b
    assert v["XC1"] == pytest.approx(19.0) and v["XC2"] == pytest.approx(19.0)      # sa: 1 - c
    assert v["XC3"] == pytest.approx(21.0) and v["XC4"] == pytest.approx(21.0)      # sb: 1 + c


def test_swapped_pair_swaps_the_signs():
    v = scaled(0.01, -0.02, 0.0, pair=("sb", "sa"))
    assert v["XR2A"] == pytest.approx(99.0) and v["XR1A"] == pytest.approx(101.0)
    assert v["XRF3"] == pytest.approx(408.0) and v["XRF1"] == pytest.approx(392.0)
    assert v["XC1"] == pytest.approx(20.0)


def test_untouched_elsewhere():
    out = netlist.scale_integrator(CASE, "intx", ("sa", "sb"), ["FBP", "FBN"], ["OP", "ON"], 0.01, 0.01, 0.01)
    assert "XSW1 INP tp VDD VSS tgate" in out


def test_missing_branch_or_subckt_fails():
    cut = "\n".join(line for line in CASE.splitlines() if not line.startswith("XC1") and not line.startswith("XC2"))
    with pytest.raises(netlist.NetlistError):
        netlist.scale_integrator(cut, "intx", ("sa", "sb"), ["FBP", "FBN"], ["OP", "ON"], 0.01, 0.01, 0.01)
    with pytest.raises(netlist.NetlistError):
        netlist.scale_integrator(CASE, "nosuch", ("sa", "sb"), ["FBP", "FBN"], ["OP", "ON"], 0.01, 0.01, 0.01)


def test_parallel_chains_ending_on_two_nets_fail():
    cut = CASE.replace("XR1C tp r1n", "XR1C tq r1n")
    with pytest.raises(netlist.NetlistError):
        netlist.scale_integrator(cut, "intx", ("sa", "sb"), ["FBP", "FBN"], ["OP", "ON"], 0.01, 0.01, 0.01)
