"""Tests of benches/psrr.py's figures on a synthetic record with known answers: the PSRR, and DR1's
tracking of the triangle's common mode against int2's output common mode."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import psrr  # noqa: E402

F = psrr.F_RIPPLE


def record(track=2e-3, out=100e-6, phase=0.3):
    t = np.arange(0, psrr.T_END, 5e-9)
    on = t >= psrr.T_RIPPLE
    ripple = np.where(on, 0.1 * np.sin(2 * math.pi * F * t), 0.0)
    vh = 2.5 + ripple / 2
    # a 250 kHz triangle of 2 V peak to peak on VH, and int2's outputs on VH with a differential part
    carrier = 2 * np.abs(2 * ((t / 4e-6) % 1) - 1) - 1
    tri = vh + carrier + np.where(on, track * np.sin(2 * math.pi * F * t + phase), 0.0)
    diff = 0.3 * np.sin(2 * math.pi * 1e3 * t)
    return {"time": t, "v(vdd)": 5 + ripple,
            "v(outp)": 2.5 + out / 2 * np.cos(2 * math.pi * F * t), "v(outn)": 2.5 - out / 2 * np.cos(2 * math.pi * F * t),
            "v(xdut.tri)": tri, "v(xdut.o2p)": vh + diff, "v(xdut.o2n)": vh - diff,
            "v(xdut.run5)": np.where(t > 10e-6, 5.0, 0.0)}


def test_known_psrr_and_tracking():
    values = psrr.psrr_figures(record())
    assert values["ripple_mv"] == pytest.approx(100, rel=2e-3)
    assert values["out_uv"] == pytest.approx(100, rel=2e-3)
    assert values["psrr_db"] == pytest.approx(60, abs=0.05)
    assert values["tri_cm_track_mv"] == pytest.approx(2.0, rel=5e-3)


def test_tracking_is_a_magnitude_and_scales():
    small = psrr.psrr_figures(record(track=1e-3))["tri_cm_track_mv"]
    large = psrr.psrr_figures(record(track=-4e-3))["tri_cm_track_mv"]
    assert large == pytest.approx(4 * small, rel=1e-3)


def test_shared_ripple_is_not_a_tracking_error():
    assert psrr.psrr_figures(record(track=0.0))["tri_cm_track_mv"] < 0.01


def test_missing_vector_fails():
    data = record()
    del data["v(xdut.o2n)"]
    with pytest.raises(KeyError):
        psrr.psrr_figures(data)


def test_no_ripple_fails():
    data = record()
    data["v(vdd)"] = np.full_like(data["time"], 5.0)
    with pytest.raises(measure.MeasureError):
        psrr.psrr_figures(data)
