"""Short tests of the currents bench's sensor insertion and means (benches/currents.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import currents  # noqa: E402

DECK = """title
.subckt achene VDD VSS PVDD PGND DVDD A Y
XB1 A VSS VSS DVDD DVDD a1 sky130_fd_sc_hd__buf_2
XU1 DVDD VDD VSS a1 y1 lsup
XI1 VDD VSS y1
+ Y int1 W=2
XHB pvddi PGND y1 Y hbridge
RW PVDD pvddi 0.01
.ends achene
XDUT VDD 0 PVDD 0 DVDD A Y achene
.end
"""


def test_sense_gives_each_instance_its_own_sensor_on_each_rail():
    text, sensors = currents.sense(DECK)
    assert sensors == {
        "vs_xb1_dvdd": ("xb1", "sky130_fd_sc_hd__buf_2", "dvdd"),
        "vs_xu1_dvdd": ("xu1", "lsup", "dvdd"), "vs_xu1_vdd": ("xu1", "lsup", "vdd"),
        "vs_xi1_vdd": ("xi1", "int1", "vdd"), "vs_xhb_pvddi": ("xhb", "hbridge", "pvddi")}
    assert "XU1 dvdd_xu1 vdd_xu1 VSS a1 y1 lsup" in text
    assert "XI1 vdd_xi1 VSS y1 Y int1 W=2" in text   # continuation joined, parameter kept
    assert "vs_xhb_pvddi pvddi pvddi_xhb 0" in text
    assert "RW PVDD pvddi 0.01" in text              # only instances are sensed
    assert "XDUT VDD 0 PVDD 0 DVDD A Y achene" in text  # outside the top cell, untouched


def test_sense_fails_without_the_top_cell_or_a_rail():
    with pytest.raises(currents.BenchError):
        currents.sense(DECK.replace("achene", "other"))
    with pytest.raises(currents.BenchError):
        currents.sense(DECK.replace("XHB pvddi", "XHB PVDD"))


def record(ivdd_int1=200e-6, ivdd_lsup=30e-6, ipvdd=100e-6, idvdd=10e-6, pin_vdd=None):
    t = np.linspace(0, 100e-6, 20001)
    ripple = 1e-6 * np.sin(2 * np.pi * t / 4e-6)   # whole periods average it away
    data = {"time": t,
            "i(v.xdut.vs_xi1_vdd)": ivdd_int1 + ripple, "i(v.xdut.vs_xu1_vdd)": np.full_like(t, ivdd_lsup),
            "i(v.xdut.vs_xu1_dvdd)": np.full_like(t, idvdd / 2), "i(v.xdut.vs_xb1_dvdd)": np.full_like(t, idvdd / 2),
            "i(v.xdut.vs_xhb_pvddi)": np.full_like(t, ipvdd)}
    data["i(vivdd)"] = np.full_like(t, ivdd_int1 + ivdd_lsup if pin_vdd is None else pin_vdd)
    data["i(vipvdd)"] = np.full_like(t, ipvdd)
    data["i(vidvdd)"] = np.full_like(t, idvdd)
    return data


def test_figures_known_currents():
    _, sensors = currents.sense(DECK)
    out = currents.figures(record(), sensors, 60e-6)
    assert out["i_int1_vdd_ua"] == pytest.approx(200.0, abs=1e-3)
    assert out["i_lsup_vdd_ua"] == pytest.approx(30.0, abs=1e-6)
    assert out["i_lsup_dvdd_ua"] == pytest.approx(5.0, abs=1e-6)
    assert out["i_hbridge_pvdd_ua"] == pytest.approx(100.0, abs=1e-6)
    assert out["iq_ma"] == pytest.approx(0.34, abs=1e-6)
    assert out["n_lsup"] == 1


def test_figures_fail_when_the_sensors_miss_the_pin():
    _, sensors = currents.sense(DECK)
    with pytest.raises(currents.BenchError):
        currents.figures(record(pin_vdd=460e-6), sensors, 60e-6)   # twice the sensors' sum
    data = record()
    del data["i(v.xdut.vs_xi1_vdd)"]
    with pytest.raises(currents.BenchError):
        currents.figures(data, sensors, 60e-6)


def test_isolated_nodesets_drop_the_sensed_pins_only():
    text = ".nodeset v(vdd)=5\n.nodeset v(dvdd)=1.8\n.nodeset v(xdut.vdd_x)=5\n.nodeset v(vdd2)=1\n"
    assert currents.isolated_nodesets(text) == ".nodeset v(xdut.vdd_x)=5\n.nodeset v(vdd2)=1\n"
    with pytest.raises(currents.BenchError):
        currents.isolated_nodesets(".nodeset v(vdd)=5\n")
