"""Short tests of the benches' post scripts on synthetic records with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import cal_post  # noqa: E402
import measure  # noqa: E402
import tone_post  # noqa: E402


def pwm(t, duty, period=4e-6, high=5.0, shift=0.0):
    """A PWM wave with edges at whole steps of the grid: high for duty of each period."""
    phase = ((t - shift) % period) / period
    return np.where(phase < duty, high, 0.0)


def cal_record(offset=1e-3, slope=1e3, supply_a=1.5e-3, pop=0.0):
    t = np.arange(0, 420e-6, 5e-9)
    step = lambda t0, hi: np.where(t >= t0, hi, 0.0)  # noqa: E731
    outp = pwm(t, 0.5) + offset
    outn = pwm(t, 0.5)
    if pop:
        outp = outp + pop * np.exp(-np.clip(t - 322e-6, 0, None) / 20e-6) * (t >= 322e-6)
    t_rel = 96e-6
    o1 = np.where((t >= t_rel) & (t < t_rel + 24e-6), slope * (t - t_rel), 0.0)
    return {
        "time": t, "v(outp)": outp, "v(outn)": outn, "v(en)": step(6e-6, 1.8), "v(done)": step(316e-6, 1.8),
        "v(clk)": pwm(t, 0.5, high=1.8, shift=1e-6), "v(xdut.o1p)": 2.5 + o1 / 2, "v(xdut.o1n)": 2.5 - o1 / 2,
        "v(xdut.rst15)": 5.0 - step(t_rel, 5.0), "v(xdut.run5)": step(320e-6, 5.0),
        "i(vivdd)": np.full_like(t, supply_a / 3), "i(vipvdd)": np.full_like(t, supply_a / 2),
        "i(vidvdd)": np.full_like(t, supply_a / 6), "v(vcm)": np.full_like(t, 2.5),
    }


def test_cal_known_answers():
    out = cal_post.figures(cal_record(), 5.0, 1.8)
    assert out["t_cal_us"] == pytest.approx(310.0, abs=0.01)
    assert out["offset_mv"] == pytest.approx(1.0, rel=1e-3)
    assert out["iq_ma"] == pytest.approx(1.5, rel=1e-3)
    # slope 1 mV/us: Rfb*C1*slope = 8 us * 1e3 V/s = 8 mV, plus the half LSB (0.39 mV)
    assert out["offset_raw_mv"] == pytest.approx(8.0 + 0.390625, rel=1e-3)
    assert out["vcm_err_mv"] == pytest.approx(0.0, abs=1e-6)


def test_cal_pop_sees_sign_of_neither_and_scale():
    quiet = cal_post.figures(cal_record(), 5.0, 1.8)["pop_mv"]
    loud = cal_post.figures(cal_record(pop=-0.05), 5.0, 1.8)["pop_mv"]
    assert quiet < 2.0
    assert 20.0 < loud < 50.0  # a 50 mV, 20 us decay seen through the 20 kHz filter


def test_cal_negative_ramp_gives_the_same_magnitude_less_the_half_lsb():
    out = cal_post.figures(cal_record(slope=-1e3), 5.0, 1.8)
    assert out["offset_raw_mv"] == pytest.approx(8.0 - 0.390625, rel=1e-3)


@pytest.mark.parametrize("half", ["v(outp)", "v(outn)"])
@pytest.mark.parametrize("level", [0.0, 5.0])
def test_cal_bridge_half_that_does_not_switch_fails(half, level):
    data = cal_record()
    data[half] = np.full_like(data["time"], level)
    with pytest.raises(measure.MeasureError, match="does not switch"):
        cal_post.figures(data, 5.0, 1.8)


def test_cal_bridge_that_stops_in_run_fails():
    data = cal_record()
    data["v(outn)"] = np.where(data["time"] > 330e-6, 0.0, data["v(outn)"])
    with pytest.raises(measure.MeasureError, match="RUN"):
        cal_post.figures(data, 5.0, 1.8)


def test_cal_missing_vector_or_no_done_fails():
    data = cal_record()
    del data["v(xdut.o1p)"]
    with pytest.raises(KeyError):
        cal_post.figures(data, 5.0, 1.8)
    data = cal_record()
    data["v(done)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        cal_post.figures(data, 5.0, 1.8)


TONE_TIMES = {"tstep": 100e-6, "tsine": 140e-6, "tmeas": 140e-6, "tstop": 1.141e-3}
TONE_WN, TONE_ZETA = 2 * math.pi * 60e3, 0.59   # a loop that settles well inside the 40 us window


def carrier_averaged_overshoot_pct(wn=TONE_WN, zeta=TONE_ZETA, period=4e-6):
    """The known answer: the peak of the unit step response averaged over one carrier period,
    (1/P) * integral over [g - P, g], in closed form, less 1."""
    wd = wn * math.sqrt(1 - zeta ** 2)
    g = np.linspace(period, 40e-6, 40001)
    def integral(x):  # integral from 0 to x of 1 - e^(-zeta wn s) (cos wd s + zeta wn / wd sin wd s) ds
        a = zeta * wn
        e = np.exp(-a * x)
        ic = (a - e * (a * np.cos(wd * x) - wd * np.sin(wd * x))) / (a ** 2 + wd ** 2)
        is_ = (wd - e * (a * np.sin(wd * x) + wd * np.cos(wd * x))) / (a ** 2 + wd ** 2)
        return x - ic - (a / wd) * is_
    return 100 * (float(np.max((integral(g) - integral(g - period)) / period)) - 1)


def tone_record(gain=4.0, overshoot=0.1, supply_w=0.6, times=TONE_TIMES):
    """The tone bench's input and a second-order loop's output: a 250 mV step at tstep, then from
    tsine a 0.7071 V sine that starts at the step's level (no DC from then on)."""
    tstep, tsine = times["tstep"], times["tsine"]
    t = np.arange(0, times["tstop"], 20e-9)
    phase = math.asin(0.25 / 0.7071)
    sine = 0.7071 * np.sin(2 * math.pi * 1e3 * (t - tsine) + phase)
    vin = np.where(t < tstep, 0.0, np.where(t < tsine, 0.25, sine))
    wn, zeta = TONE_WN, TONE_ZETA
    tau = np.clip(t - tstep, 0, None)
    wd = wn * math.sqrt(1 - zeta ** 2)
    step = (1 - np.exp(-zeta * wn * tau) * (np.cos(wd * tau) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * tau))) * (t >= tstep)
    vout = gain * np.where(t < tsine, 0.25 * step, sine)
    i_load = vout / 8.0
    return {"time": t, "v(outp)": 2.5 + vout / 2, "v(outn)": 2.5 - vout / 2, "v(inp)": 2.5 + vin / 2,
            "v(inn)": 2.5 - vin / 2, "i(lspk)": i_load, "v(pvdd)": np.full_like(t, 5.0), "v(vdd)": np.full_like(t, 5.0),
            "v(dvdd)": np.full_like(t, 1.8), "i(vipvdd)": np.full_like(t, supply_w / 5.0 - 1e-3),
            "i(vivdd)": np.full_like(t, 1e-3), "i(vidvdd)": np.zeros_like(t)}


def test_tone_known_answers():
    out = tone_post.figures(tone_record(), TONE_TIMES)
    assert out["gain"] == pytest.approx(4.0, rel=1e-3)
    assert out["pout_w"] == pytest.approx(0.5, rel=1e-3)       # (4 * 0.7071)^2 / 2 / 8
    assert out["eff_pct"] == pytest.approx(100 * 0.5 / 0.6, rel=1e-3)
    # 9.1 %: the 4 us carrier average takes about 1 % off the bare response's 10.1 %
    assert out["overshoot_pct"] == pytest.approx(carrier_averaged_overshoot_pct(), abs=0.2)


def test_tone_gain_not_inverted_by_half():
    assert tone_post.figures(tone_record(gain=2.0), TONE_TIMES)["gain"] == pytest.approx(2.0, rel=1e-3)


def test_tone_without_input_fails():
    data = tone_record()
    data["v(inp)"] = data["v(inn)"].copy()
    with pytest.raises(measure.MeasureError):
        tone_post.figures(data, TONE_TIMES)


def test_tone_record_shorter_than_the_measured_period_fails():
    data = tone_record()
    keep = data["time"] < TONE_TIMES["tmeas"] + 0.9e-3
    with pytest.raises(measure.MeasureError):
        tone_post.figures({name: column[keep] for name, column in data.items()}, TONE_TIMES)


def test_tone_timing_is_read_from_the_deck_and_in_order(tmp_path):
    times = tone_post.timing()
    assert times["tstep"] < times["tsine"] <= times["tmeas"]
    assert times["tmeas"] + 1e-3 <= times["tstop"]
    deck = tmp_path / "tone.sp"
    deck.write_text(".param tstep=100u tsine=140u tmeas=140u tstop=1.141m\n")
    assert tone_post.timing(deck) == pytest.approx(TONE_TIMES)
    # A measured period that runs past the end of the run, or a missing time, fails.
    deck.write_text(".param tstep=100u tsine=140u tmeas=140u tstop=1.1m\n")
    with pytest.raises(measure.MeasureError):
        tone_post.timing(deck)
    deck.write_text(".param tstep=100u tsine=140u tstop=1.141m\n")
    with pytest.raises(measure.MeasureError):
        tone_post.timing(deck)


def test_cal_offset_is_the_dc_the_loop_holds_under_a_limit_cycle():
    data = cal_record(offset=0.0)
    t = data["time"]
    run = t >= 320e-6
    # +-50 mV period-long excursions after RUN, with int1 integrating them (tau1 = 8 us), over a
    # 1.5 mV DC: the window mean wanders, the loop's DC does not.
    kicks = np.where(run, 0.05 * np.sign(np.sin(2 * math.pi * t / 37e-6)), 0.0) + np.where(run, 1.5e-3, 0.0)
    data["v(outp)"] = data["v(outp)"] + kicks
    error = np.where(run, 1.5e-3, 0.0) - kicks
    o1 = np.concatenate(([0.0], np.cumsum(0.5 * (error[1:] + error[:-1]) * np.diff(t)))) / 8e-6
    data["v(xdut.o1p)"] = np.where(run, 2.5 + o1 / 2, data["v(xdut.o1p)"])
    data["v(xdut.o1n)"] = np.where(run, 2.5 - o1 / 2, data["v(xdut.o1n)"])
    out = cal_post.figures(data, 5.0, 1.8)
    assert out["offset_mv"] == pytest.approx(1.5, abs=0.01)
    assert abs(out["offset_window_mv"] - 1.5) > 0.1
