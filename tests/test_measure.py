"""Short tests of scripts/measure.py: known answers tight enough to catch a factor of 2 or a swapped
sign or edge, worst-picking in both orders, and garbled or missing input that must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(period=4e-6, duty=0.5, high=5.0, cycles=20, offset=0.0):
    """A square wave with 1 ns edges, as a piecewise-linear record."""
    t, y = [0.0], [offset]
    for k in range(cycles):
        start = k * period
        t += [start + 1e-9, start + duty * period, start + duty * period + 1e-9, start + period]
        y += [offset + high, offset + high, offset, offset]
    return np.array(t), np.array(y)


def test_read_wrdata_known_columns():
    data = measure.read_wrdata(CASES / "wrdata_ok.dat")
    assert list(data) == ["time", "v(outp)", "v(outn)"]
    assert data["v(outn)"][2] == pytest.approx(-0.5)
    assert data["time"][-1] == pytest.approx(3e-6)


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short.dat", "wrdata_noheader.dat", "absent.dat"])
def test_read_wrdata_refuses_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name)


def test_period_mean_of_square_is_duty_times_high():
    t, y = square(duty=0.3, high=5.0)
    assert measure.period_mean(t, y, 4e-6, 4e-6, 10) == pytest.approx(1.5, rel=2e-3)


def test_period_mean_sign_and_window():
    t, y = square(duty=0.5, high=2.0, offset=-3.0)
    assert measure.period_mean(t, y, 0, 4e-6, 5) == pytest.approx(-2.0, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.period_mean(t, y, 70e-6, 4e-6, 5)  # runs past the record's 80 us


def test_moving_period_mean_removes_carrier():
    t, y = square(duty=0.25, high=4.0, cycles=30)
    grid, avg = measure.moving_period_mean(t, y, 4e-6, 50e-9)
    assert np.all(np.abs(avg - 1.0) < 0.01)


def test_edges_rising_and_falling_are_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.first_edge(t, y, 1.0, rising=True) == pytest.approx(0.5)
    assert measure.first_edge(t, y, 1.0, rising=False) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.first_edge(t, y, 1.0, rising=True, after=1.0)


def test_lowpass4_corner_and_order():
    # A 20 kHz sine through the 20 kHz Butterworth is down 3 dB; 80 kHz is down 4 x 12 dB = 48 dB.
    for freq, gain_db in ((20e3, -3.01), (80e3, -48.2), (2e3, 0.0)):
        t = np.linspace(0, 1e-3, 200001)
        grid, out = measure.lowpass4(t, np.sin(2 * math.pi * freq * t), 20e3, 5e-9)
        tail = grid >= 0.5e-3
        amp = np.sqrt(2 * np.mean(out[tail] ** 2))
        assert 20 * math.log10(amp) == pytest.approx(gain_db, abs=0.3)


def test_lowpass4_step_keeps_sign_and_dc():
    t = np.array([0.0, 10e-6, 10.001e-6, 300e-6])
    y = np.array([0.0, 0.0, -0.02, -0.02])
    grid, out = measure.lowpass4(t, y)
    assert out[-1] == pytest.approx(-0.02, rel=1e-3)
    # A fourth-order Butterworth overshoots its step by about 10.8 %.
    assert -np.min(out) == pytest.approx(0.02 * 1.108, rel=0.01)


def test_lowpass4_refuses_coarse_step():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError):
        measure.lowpass4(t, t, 20e3, 1e-6)


def test_tone_amplitude_and_phase():
    t = np.linspace(0, 2e-3, 40001)
    y = 2.83 * np.cos(2 * math.pi * 1e3 * t - 0.5) + 0.7 * np.cos(2 * math.pi * 3e3 * t) + 0.1
    a = measure.tone(t, y, 1e3, 0.5e-3, 1)
    assert abs(a) == pytest.approx(2.83, rel=1e-3)
    assert math.atan2(a.imag, a.real) == pytest.approx(-0.5 + 2 * math.pi * 1e3 * 0, abs=1e-3)


def test_tone_refuses_window_outside():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError):
        measure.tone(t, t, 1e3, 0.5e-3, 1)


def second_order_step(zeta, sign=1.0):
    wn = 2 * math.pi * 50e3
    t = np.linspace(0, 200e-6, 20001)
    ts = 20e-6
    tau = np.clip(t - ts, 0, None)
    wd = wn * math.sqrt(1 - zeta ** 2)
    step = 1 - np.exp(-zeta * wn * tau) * (np.cos(wd * tau) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * tau))
    return t, 0.3 + sign * 0.05 * step, ts


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_overshoot_second_order_both_signs(sign):
    zeta = 0.5
    t, y, ts = second_order_step(zeta, sign)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))  # 16.3 %
    assert measure.overshoot_pct(t, y, ts, t[-1]) == pytest.approx(expected, rel=0.02)


def test_overshoot_of_monotone_step_is_zero_and_flat_fails():
    t = np.linspace(0, 1e-4, 1001)
    y = 1 - np.exp(-t / 1e-5)
    assert measure.overshoot_pct(t, y, 1e-7, t[-1]) < 0.1
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(t, np.zeros_like(t), 1e-5, t[-1])


def test_nan_input_fails():
    t = np.linspace(0, 1, 11)
    y = np.ones(11)
    y[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, y, 0.1, 0.9)


def limit_cycle_loop(x_dc=2e-3, tau=8e-6, amp=0.05, seed=0):
    """A loop with a zero-mean limit cycle: out = x + ripple, state integrates (x - out)/tau."""
    rng = np.random.default_rng(seed)
    t = np.linspace(0, 200e-6, 200001)
    kicks = np.repeat(rng.choice([-1.0, 0.0, 1.0], size=51), 4000)[: len(t)]
    out = x_dc + amp * kicks
    error = x_dc - out
    state = np.concatenate(([0.0], np.cumsum(0.5 * (error[1:] + error[:-1]) * np.diff(t)))) / tau
    return t, out, state


def test_loop_mean_recovers_dc_under_a_limit_cycle():
    t, out, state = limit_cycle_loop()
    raw = measure.period_mean(t, out, 20e-6, 4e-6, 10)
    held = measure.loop_mean(t, out, state, 20e-6, 4e-6, 10, 8e-6)
    assert held == pytest.approx(2e-3, abs=2e-6)
    assert abs(raw - 2e-3) > 1e-3  # the raw window mean is far off: the case the correction serves


def test_loop_mean_sign_and_tau_matter():
    t, out, state = limit_cycle_loop(x_dc=-1e-3, seed=3)
    assert measure.loop_mean(t, out, state, 40e-6, 4e-6, 8, 8e-6) == pytest.approx(-1e-3, abs=2e-6)
    wrong = measure.loop_mean(t, out, state, 40e-6, 4e-6, 8, 16e-6)  # a factor 2 in tau shows
    assert abs(wrong + 1e-3) > 5e-5


def test_loop_mean_refuses_short_records():
    t, out, state = limit_cycle_loop()
    with pytest.raises(measure.MeasureError):
        measure.loop_mean(t, out, state, 190e-6, 4e-6, 5, 8e-6)


def narrow_pulses(width_ns, depth_ns, fmod=20e3, period=4e-6, cycles=60, high=5.0):
    """Pulses of width_ns + depth_ns sin(2 pi fmod t) ns each carrier period, 0.1 ns edges."""
    t, y = [0.0], [0.0]
    for k in range(cycles):
        start = k * period + 1e-6
        w = (width_ns + depth_ns * math.sin(2 * math.pi * fmod * start)) * 1e-9
        t += [start, start + 0.1e-9, start + 0.1e-9 + w, start + 0.2e-9 + w]
        y += [0.0, high, high, 0.0]
    t.append(cycles * period)
    y.append(0.0)
    return np.array(t), np.array(y)


def test_tone_keeps_the_area_of_ns_pulses():
    # 1 ns of width modulation at 20 kHz in 4 us periods of 5 V: 5 V * 1 ns / 4 us = 1.25 mV
    t, y = narrow_pulses(3.0, 1.0)
    assert abs(measure.tone(t, y, 20e3, 0.0, 4)) == pytest.approx(1.25e-3, rel=0.02)


def test_lowpass4_keeps_the_area_of_ns_pulses():
    # 3 ns pulses (3.1 ns with their 0.1 ns edges) of 5 V every 4 us: a mean of 3.875 mV
    t, y = narrow_pulses(3.0, 0.0, cycles=100)
    grid, out = measure.lowpass4(t, y)
    assert np.mean(out[grid > 300e-6]) == pytest.approx(3.875e-3, rel=0.01)


def test_post_prints_figures_and_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "x.dat").write_text((CASES / "wrdata_ok.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.post("x", "x.dat", lambda d: {"peak_v": float(d["v(outp)"].max())}) == 0
    assert "peak_v = 5" in capsys.readouterr().out
    assert measure.post("x", "absent.dat", lambda d: {}) == 1
    assert "Error: x post" in capsys.readouterr().out


def test_spice_number_scales():
    assert measure.spice_number("20u") == pytest.approx(20e-6, rel=1e-12)
    assert measure.spice_number("1.05m") == pytest.approx(1.05e-3, rel=1e-12)
    assert measure.spice_number("2meg") == pytest.approx(2e6, rel=1e-12)   # meg, not milli
    assert measure.spice_number("-3.3k") == pytest.approx(-3300.0, rel=1e-12)
    assert measure.spice_number("5V") == 5.0
    assert measure.spice_number("49u") + 1e-3 == 1.049e-3   # sums of times land where they are written
    for bad in ("{2*x}", "abc", ""):
        with pytest.raises(measure.MeasureError):
            measure.spice_number(bad)


def test_deck_params_reads_plain_values_and_refuses_the_rest(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* a deck\n.param tstep=100u tsine = 140u  vstep=250m\n.PARAM phase={asin(0.3)}\nR1 a b 1k\n")
    assert measure.deck_params(deck, ["tstep", "tsine", "vstep"]) == pytest.approx(
        {"tstep": 100e-6, "tsine": 140e-6, "vstep": 0.25})
    with pytest.raises(measure.MeasureError):
        measure.deck_params(deck, ["phase"])          # an expression is no plain number
    with pytest.raises(measure.MeasureError):
        measure.deck_params(deck, ["tmeas"])          # missing
    deck.write_text(".param tstep=100u\n.param tstep=50u\n")
    with pytest.raises(measure.MeasureError):
        measure.deck_params(deck, ["tstep"])          # given twice
    with pytest.raises(measure.MeasureError):
        measure.deck_params(tmp_path / "absent.sp", ["tstep"])
