"""Tests of benches/psrr.py's choice of where each integrator's network stands: its own subcircuit on
the schematic, the flat cell on an extraction, and a failure where neither is in the netlist."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import netlist  # noqa: E402
import psrr  # noqa: E402

SCHEMATIC = """.subckt int1_net sa sb
.ends int1_net
.subckt int1 VDD VSS
xnet sa sb int1_net
.ends int1
.subckt int2_net sa sb
.ends int2_net
"""
FLAT = """.subckt int1 VDD VSS
X1 sa n1 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
.ends int1
.subckt int2_net sa sb
.ends int2_net
"""


def test_schematic_networks():
    assert set(psrr.resolve_networks(SCHEMATIC)) == {"int1_net", "int2_net"}


def test_extracted_int1_is_searched_in_the_flat_cell():
    found = psrr.resolve_networks(FLAT)
    assert set(found) == {"int1", "int2_net"}
    assert found["int1"] == ("sa", "sb")


def test_missing_network_fails():
    with pytest.raises(netlist.NetlistError):
        psrr.resolve_networks(FLAT.replace("int2_net", "other"))
