"""Tests of scripts/model_fit.py (the real-number model's fits and measurements) and of
benches/model.py's parameter file: known answers, a factor of 2, a swapped sign or edge, garbled
and missing input."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402


def one_pole(a0, gbw, f):
    h = a0 / (1 + 1j * f * a0 / gbw)
    return np.abs(h), np.angle(h)


def test_amplifier_known_answer_and_factor_two():
    f = np.logspace(1, 9, 81)
    mag, ph = one_pole(1e4, 12e6, f)
    a0, gbw = model_fit.fit_amplifier(f, mag, ph)
    assert a0 == pytest.approx(1e4, rel=1e-3)
    assert gbw == pytest.approx(12e6, rel=1e-2)
    mag2, ph2 = one_pole(1e4, 24e6, f)
    assert model_fit.fit_amplifier(f, mag2, ph2)[1] == pytest.approx(24e6, rel=1e-2)


def test_amplifier_with_a_doublet_keeps_both_ends():
    # int2's shape: a pole at 1 kHz, a zero at 50 kHz, then a pole at 10.5 kHz x 50 (GBW ~15 MHz)
    f = np.logspace(1, 9, 81)
    h = 1300 * (1 + 1j * f / 50e3) / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1.15e6))
    a0, gbw = model_fit.fit_amplifier(f, np.abs(h), np.angle(h))
    assert a0 == pytest.approx(1300, rel=1e-3)
    assert gbw == pytest.approx(1300 * 1e3 / 50e3 * 1.15e6, rel=0.1)


def test_amplifier_without_its_pole_fails():
    f = np.logspace(1, 3, 21)
    mag, ph = one_pole(1e4, 12e6, f)
    with pytest.raises(FitError):
        model_fit.fit_amplifier(f, mag, ph)


def test_amplifier_inverted_fails():
    f = np.logspace(1, 9, 81)
    mag, ph = one_pole(1e4, 12e6, f)
    with pytest.raises(FitError):
        model_fit.fit_amplifier(f, mag, ph + math.pi)


def test_admittance_known_answer():
    f = np.logspace(2, 6, 41)
    y = 1 / 40e3 + 2j * math.pi * f * 42e-12
    g, c = model_fit.fit_admittance(f, np.abs(y), np.angle(y))
    assert g == pytest.approx(2.5e-5, rel=1e-6)
    assert c == pytest.approx(42e-12, rel=1e-6)
    with pytest.raises(FitError):  # a negative capacitance (a swapped sign of the phase)
        model_fit.fit_admittance(f, np.abs(y), -np.angle(y))


def test_crossings_direction():
    t = np.linspace(0, 1, 1001)
    found = model_fit.crossings(t, np.sin(2 * math.pi * t), 0.5)
    assert [k for _, k in found] == [1, -1]
    assert found[0][0] == pytest.approx(1 / 12, abs=1e-4)


def comparator_record(td_r, td_f, slope=1e6, vhalf=2.5):
    t = np.arange(0, 2.4e-6, 0.05e-9)
    d = 0.3 - slope * np.abs((t % 1.2e-6) - 0.6e-6)  # crosses up at 0.3 us, down at 0.9 us...
    high = d > 0
    out = np.zeros_like(t)
    state = False
    edges = [(tc, k) for tc, k in model_fit.crossings(t, d, 0.0)]
    for tc, k in edges:
        delay = td_r if k > 0 else td_f
        out[t >= tc + delay * 1e-9] = 2 * vhalf if k > 0 else 0.0
    del high, state
    return t, d, out


def test_comparator_known_delays_in_both_orders():
    t, d, out = comparator_record(13.0, 15.0)
    r, f = model_fit.fit_comparator(t, d, out, 2.5)
    assert r == pytest.approx(13.0, abs=0.06) and f == pytest.approx(15.0, abs=0.06)
    t, d, out = comparator_record(15.0, 13.0)
    r, f = model_fit.fit_comparator(t, d, out, 2.5)
    assert r == pytest.approx(15.0, abs=0.06) and f == pytest.approx(13.0, abs=0.06)


def test_comparator_with_no_output_fails():
    t, d, out = comparator_record(13.0, 15.0)
    with pytest.raises(FitError):
        model_fit.fit_comparator(t, d, np.zeros_like(out), 2.5)


def bridge_run(rising, i_load, toff, tdt, vf=0.9, pvdd=5.0):
    t = np.arange(0, 50e-9, 0.05e-9)
    te = 20e-9
    vin = np.where(t < te, 0.0 if rising else pvdd, pvdd if rising else 0.0)
    follows = (i_load > 0) != rising
    start, end = (0.0, pvdd) if rising else (pvdd, 0.0)
    t_move = te + (toff if follows else toff + tdt) * 1e-9
    wait = -vf if rising else pvdd + vf
    vout = np.where(t < te + toff * 1e-9, start, start if follows else wait)
    vout = np.where(t >= t_move, end, vout)
    return t, vin, vout, i_load, rising


def test_bridge_known_answer_and_swapped_current():
    runs = [bridge_run(False, 0.3, 2.0, 10.0), bridge_run(False, -0.3, 2.0, 10.0),
            bridge_run(True, 0.3, 2.0, 10.0), bridge_run(True, -0.3, 2.0, 10.0)]
    toff, tdt, vf = model_fit.fit_bridge(runs, 5.0)
    assert toff == pytest.approx(2.0, abs=0.06) and tdt == pytest.approx(10.0, abs=0.1)
    assert vf == pytest.approx(0.9, abs=1e-6)
    # the currents' signs swapped in the fit's input: the long edges read as short ones
    swapped = [(t, a, b, -i, r) for t, a, b, i, r in runs]
    with pytest.raises(FitError):
        model_fit.fit_bridge(swapped, 5.0)


def test_bridge_needs_both_kinds():
    runs = [bridge_run(False, 0.3, 2.0, 10.0), bridge_run(True, -0.3, 2.0, 10.0)]
    with pytest.raises(FitError):
        model_fit.fit_bridge(runs, 5.0)


def dac_lines(ilsb=3.9e-9, e7=0.0, half=-0.5):
    lines = []
    for code in model_fit.DAC_CODES:
        units = sum(2 ** k * (1 + (e7 if k == 7 else 0.0)) for k in range(8) if (code >> k) & 1) - 128
        lines.append(f"model_trimdac code {code} half 0 = {units * ilsb:.6E}")
    lines.append(f"model_trimdac code 128 half 1 = {(128 * e7 + half) * ilsb:.6E}")
    return lines


def test_trimdac_known_answer():
    params, step = model_fit.fit_trimdac(dac_lines())
    assert params["DAC_ILSB"] == pytest.approx(3.9e-9, rel=1e-5)
    assert step == pytest.approx(1.0, abs=1e-4)
    assert abs(params["DAC_E7"]) < 1e-5 and params["DAC_EH"] == pytest.approx(0.0, abs=1e-4)


def test_trimdac_msb_error_is_the_carry():
    params, step = model_fit.fit_trimdac(dac_lines(e7=0.5 / 128))
    assert step == pytest.approx(1.5, rel=0.02)
    assert params["DAC_E7"] > 0


def test_trimdac_reversed_fails_and_missing_fails():
    with pytest.raises(FitError):
        model_fit.fit_trimdac(dac_lines(ilsb=-3.9e-9))
    with pytest.raises(FitError):
        model_fit.fit_trimdac(dac_lines()[:-3])
    garbled = dac_lines()
    garbled[0] = "model_trimdac code 0 half 0 = 1.2.3"
    with pytest.raises(FitError):
        model_fit.fit_trimdac(garbled)


def test_vcm_pole_and_lag():
    f = np.logspace(2, 6, 41)
    h = 0.5 / np.abs(1 + 2j * math.pi * f * 100e3 * 1e-6)
    assert model_fit.fit_vcm_pole(f, h, 0.5, 1e-6) == pytest.approx(100e3, rel=1e-6)
    ph = -np.arctan(2 * math.pi * f * 20e-9)
    assert model_fit.fit_lag(f, ph, 20e3) == pytest.approx(20e-9, rel=1e-3)
    with pytest.raises(FitError):
        model_fit.fit_lag(f, -ph, 20e3)


def test_tracking_known_lag():
    t = np.arange(0, 170e-6, 5e-9)
    vdd = 5 + 0.1 * np.sin(2 * math.pi * 20e3 * t)
    vh = vdd / 2
    tau = 0.3e-6
    # TRI - VH = the lagged VH's error, -j w tau vh (small), plus a carrier triangle
    err = -0.05 * 2 * math.pi * 20e3 * tau * np.cos(2 * math.pi * 20e3 * t)
    carrier = np.abs(2 * ((t / 4e-6) % 1) - 1) * 2 - 1
    lag = model_fit.fit_tracking(t, carrier + err, vdd, 4e-6, 20e3, 60e-6, 2)
    assert lag["tau"] == pytest.approx(tau, rel=0.01)
    assert lag["phase_deg"] == pytest.approx(-90, abs=1)
    del vh


def test_thdn_known_answer_factor_two_and_whole_periods():
    dt, n = 5e-9, 200000
    t = np.arange(n) * dt
    v = 2.0 * np.sin(2 * math.pi * 1e3 * t) + 2e-3 * np.sin(2 * math.pi * 3e3 * t)
    ratio, fund = model_fit.thdn(v, dt, 1e3)
    assert fund == pytest.approx(2.0, rel=1e-9)
    assert ratio == pytest.approx(1e-3, rel=1e-6)
    v2 = 2.0 * np.sin(2 * math.pi * 1e3 * t) + 4e-3 * np.sin(2 * math.pi * 3e3 * t)
    assert model_fit.thdn(v2, dt, 1e3)[0] == pytest.approx(2e-3, rel=1e-6)
    # a tone above the band is not counted; noise adds in quadrature
    v3 = 2.0 * np.sin(2 * math.pi * 1e3 * t) + 0.5 * np.sin(2 * math.pi * 250e3 * t)
    assert model_fit.thdn(v3, dt, 1e3)[0] < 1e-9
    assert model_fit.thdn(v3, dt, 1e3, noise_rms=math.sqrt(2) * 1e-3)[0] == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(FitError):
        model_fit.thdn(v[:-1000], dt, 1e3)


def test_noise_out_known_answer():
    # a flat OTA noise of 10 nV/sqrt(Hz) at the input (gain 1e4 everywhere) and no C:
    # (1 + gain)^2 (e^2 + 8 k T R||Rfb) over 20 Hz..20 kHz
    f = np.logspace(1, 5, 401)
    g_sum = 1 / 40e3
    v = model_fit.noise_out_rms(f, np.full_like(f, 1e-8 * 1e4), f, np.full_like(f, 1e4), g_sum, 1e-18,
                                4.0, 27.0)
    expect = 5 * math.sqrt((1e-16 + 8 * model_fit.K_BOLTZMANN * 300.15 * 40e3) * (20e3 - 20))
    assert v == pytest.approx(expect, rel=1e-3)
    with pytest.raises(FitError):
        model_fit.noise_out_rms(f[f > 100], np.full(np.sum(f > 100), 1e-4), f, np.full_like(f, 1e4),
                                g_sum, 1e-18, 4.0, 27.0)


def test_read_table_garbled_and_missing(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" frequency am ap\n 1 2 3\n 2 3\n")
    with pytest.raises(FitError):
        model_fit.read_table(path, 3)
    with pytest.raises(FitError):
        model_fit.read_table(tmp_path / "missing.dat", 3)
    path.write_text(" frequency am ap\n 1 2 3\n 2 3 x\n")
    with pytest.raises(FitError):
        model_fit.read_table(path, 3)


def test_read_record_wrong_length(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("1 2 3 4 5\n1 2 3 4 5\n")
    assert model_fit.read_record(path, 2).shape == (2, 5)
    with pytest.raises(FitError):
        model_fit.read_record(path, 3)
    path.write_text("1 2 3 4 5\n1 2 nan 4 5\n")
    with pytest.raises(FitError):
        model_fit.read_record(path, 2)


def test_write_params_rejects_unknown_and_nan(tmp_path):
    model.write_params({"INT1_A0": 1e4}, tmp_path / "p.svh", 5.0)
    text = (tmp_path / "p.svh").read_text()
    assert "`define INT1_A0 10000" in text and "`define DT_NS 5" in text
    with pytest.raises(model.BenchError):
        model.write_params({"INT1_AO": 1e4}, tmp_path / "p.svh", 5.0)
    with pytest.raises(model.BenchError):
        model.write_params({"INT1_A0": float("nan")}, tmp_path / "p.svh", 5.0)


def test_corner_of_header():
    assert model.corner_of(".param vdd=4.5\n.temp -40\n") == (4.5, -40.0)
    with pytest.raises(model.BenchError):
        model.corner_of(".temp 27\n")


def test_network_known_answer_with_a_moving_output():
    f = np.logspace(2, 6, 41)
    w = 2 * math.pi * f
    g, c, cg = 1e-5, 33e-12, 0.2e-12
    von = 0.3 * np.exp(-0.5j) * np.ones_like(f)  # the output follows a little
    # 1 = vsa (g + j w cg) + j w c (vsa - von)  ->  vsa
    vsa = (1 + 1j * w * c * von) / (g + 1j * w * (cg + c))
    gf, cf = model_fit.fit_network(f, vsa, von, c_gnd=cg)
    assert gf == pytest.approx(g, rel=1e-6) and cf == pytest.approx(c, rel=1e-6)
    # taking the output for a short misreads C: the fit must not be fooled the other way
    with pytest.raises(FitError):
        model_fit.fit_network(f, -vsa, von, c_gnd=cg)


def linear_params(**kw):
    text = (ROOT / "model" / "params.svh").read_text()
    import re
    p = {k: float(v) for k, v in re.findall(r"`define (\w+) (\S+)", text) if k != "ACHENE_MODEL_PARAMS"}
    p.update(INT2_A0=1300.0, INT2_GBW=15e6)
    p.update(kw)
    return p


def test_psrr_linear_symmetric_is_clean_and_mismatch_scales():
    assert model_fit.psrr_linear(linear_params()) > 150
    one = model_fit.psrr_linear(linear_params(INT1_A=5e-4, INT1_B=-6e-4, INT1_CM=1e-4))
    two = model_fit.psrr_linear(linear_params(INT1_A=1e-3, INT1_B=-1.2e-3, INT1_CM=2e-4))
    assert two == pytest.approx(one - 20 * math.log10(2), abs=0.01)
    # b of the other sign cancels a in the low-frequency term (a - b)/(Rfb C): better PSRR
    same = model_fit.psrr_linear(linear_params(INT1_A=5e-4, INT1_B=6e-4, INT1_CM=1e-4))
    assert same > one + 3
    # the architecture's budget for int1's network at 20 kHz: 50 mV x (1.33 b + 1.29 a)
    budget = 20 * math.log10(0.1 / (0.05 * (1.33 * 6e-4 + 1.29 * 5e-4)))
    assert one == pytest.approx(budget, abs=2.0)


def test_records_read_params(tmp_path):
    import model_records
    good = tmp_path / "params.svh"
    good.write_text("`define DT_NS 5\n`define TRI_U0 1\n`define INT1_A0 1e4\n`define VDD0 4.5\n")
    p = model_records.read_params(good)
    assert p == {"INT1_A0": 1e4, "VDD0": 4.5}
    bad = tmp_path / "bad.svh"
    bad.write_text("`define INT1_A0 1e4\n")
    with pytest.raises(model.BenchError):
        model_records.read_params(bad)
    with pytest.raises(OSError):
        model_records.read_params(tmp_path / "missing.svh")
    assert model_records.main([str(good), str(tmp_path / "o"), "--mismatch", "1,2"]) == 1
