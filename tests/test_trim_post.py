"""Short tests of the trim bench's post script on synthetic records with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import trim_post  # noqa: E402

PARAMS = {"rfb": 200e3, "c1": 40e-12, "ilsb": 1e-6 / 256}   # tau1 = 8 us, Rfb x ILSB/2 = 0.390625 mV
T_REL, T_RUN, T_END = 93e-6, 317e-6, 339e-6


def trim_record(raw_slope=1e3, run_slope=-50.0, bridge=0.5e-3, first_code=128, final_code=133, t_sq=78e-6):
    """int1's differential output ramps at raw_slope (V/s) in the first SAR step and at run_slope in
    RUN; both outputs switch 0/5 V in phase from t_sq, and OUTP - OUTN carries 20 ns pulses once a
    period whose mean is `bridge` (V)."""
    t = np.arange(0, T_END, 5e-9)
    step = lambda t0, hi: np.where(t >= t0, hi, 0.0)  # noqa: E731
    in_step = (t >= T_REL) & (t < T_REL + 26e-6)
    o1 = np.where(in_step, raw_slope * (t - T_REL), 0.0) + np.where(t >= T_RUN, run_slope * (t - T_RUN), 0.0)
    phase = (t - 2e-6) % 4e-6
    diff = np.where((t >= 2e-6) & (phase < 20e-9), bridge * 4e-6 / 20e-9, 0.0)
    square = np.where((t >= t_sq) & (phase < 2e-6), 5.0, 0.0)
    rst1 = np.where(in_step | (t >= T_RUN), 0.0, 5.0)
    code = np.where(t < T_REL - 2e-6, 0, np.where(t < T_REL + 26e-6, first_code, np.where(t < 300e-6, 150, final_code)))
    data = {"time": t, "v(outp)": square + diff / 2, "v(outn)": square - diff / 2, "v(en)": step(6e-6, 1.8),
            "v(done)": step(T_RUN, 1.8), "v(o1p)": 2.5 + o1 / 2, "v(o1n)": 2.5 - o1 / 2, "v(rst15)": rst1,
            "v(run5)": step(T_RUN, 5.0)}
    for k in range(8):
        data[f"v(t{k}5)"] = np.where((code >> k) & 1, 5.0, 0.0)
    return data


def test_trim_known_answers():
    out = trim_post.figures(trim_record(), 5.0, 1.8, PARAMS)
    assert out["t_cal_us"] == pytest.approx(311.0, abs=0.01)
    assert out["trim_code"] == 133
    # raw: 8 us x 1 mV/us + 0.5 mV of bridge + the half LSB taken back out
    assert out["offset_raw_mv"] == pytest.approx(8.0 + 0.5 + 0.390625, rel=1e-3)
    # final: 8 us x -0.05 mV/us + 0.5 mV = 0.1 mV (a swapped sign would read 0.9, tau1 doubled 0.3)
    assert out["offset_mv"] == pytest.approx(0.1, abs=1e-3)
    assert out["offset_bridge_mv"] == pytest.approx(0.5, rel=1e-3)


def test_trim_signs_of_ramp_and_bridge():
    out = trim_post.figures(trim_record(raw_slope=-1e3, run_slope=50.0, bridge=0.5e-3), 5.0, 1.8, PARAMS)
    assert out["offset_raw_mv"] == pytest.approx(8.0 - 0.5 - 0.390625, rel=1e-3)
    assert out["offset_mv"] == pytest.approx(0.9, abs=1e-3)
    out = trim_post.figures(trim_record(run_slope=50.0, bridge=-0.5e-3), 5.0, 1.8, PARAMS)
    assert out["offset_mv"] == pytest.approx(0.1, abs=1e-3)


def test_trim_wrong_first_code_or_moving_code_fails():
    with pytest.raises(measure.MeasureError):
        trim_post.figures(trim_record(first_code=127), 5.0, 1.8, PARAMS)
    data = trim_record()
    data["v(t05)"] = np.where(data["time"] > 330e-6, 0.0, data["v(t05)"])
    with pytest.raises(measure.MeasureError):
        trim_post.figures(data, 5.0, 1.8, PARAMS)


def test_trim_bridge_idle_before_the_first_step_fails():
    with pytest.raises(measure.MeasureError):
        trim_post.figures(trim_record(t_sq=T_REL + 1e-6), 5.0, 1.8, PARAMS)


def test_trim_missing_or_short_record_fails():
    data = trim_record()
    del data["v(o1n)"]
    with pytest.raises(KeyError):
        trim_post.figures(data, 5.0, 1.8, PARAMS)
    data = trim_record()
    data["v(done)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        trim_post.figures(data, 5.0, 1.8, PARAMS)
    data = trim_record()
    keep = data["time"] < T_RUN + 20e-6
    with pytest.raises(measure.MeasureError):
        trim_post.figures({name: column[keep] for name, column in data.items()}, 5.0, 1.8, PARAMS)


def test_trim_main_fails_on_garbled_or_missing_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_post.main() == 1
    (tmp_path / "trim.dat").write_text((ROOT / "tests" / "cases" / "wrdata_garbled.dat").read_text())
    assert trim_post.main() == 1
    assert "Error" in capsys.readouterr().out


def test_trim_deck_params():
    params = measure.deck_params(trim_post.DECK, ["rfb", "c1", "ilsb"])
    assert params["rfb"] * params["c1"] == pytest.approx(8e-6, rel=0.02)
    assert params["ilsb"] == pytest.approx(1e-6 / 256, rel=1e-6)
