"""Fits of the real-number model's parameters from block decks, and the model's measurements.

Each function takes arrays or lines that a deck of benches/model_*.sp wrote and returns numbers for
model/params.svh; each fails (FitError) on input that it can't read or that does not hold what the
fit needs. Units: SI (V, A, ohm, F, Hz, s), delays in ns.

  read_table(path, columns)       a wrdata file (one header line, then numbers) as an array
  fit_amplifier(f, mag, ph)       (A0, GBW) of the model's one-pole amplifier: its DC gain, its -90 deg stretch
  fit_admittance(f, mag, ph)      (G, C): Y = G + j 2 pi f C over the given band
  fit_network(f, vsa, von)        (G, C) of a summing node from its response to 1 A, its output moving
  crossings(t, y, level)          times where y crosses level, linearly interpolated, with direction
  fit_comparator(t, d, out, vhalf)  (rising delay, falling delay) in ns from an input's crossings
  fit_bridge(runs, pvdd)          (TOFF, TDT in ns, VF in V) from edges with the load current of each sign
  fit_triangle(t, u, vdd, t0, t1) (Vpp, mean) of the triangle over [t0, t1]
  fit_trimdac(lines)              ILSB and the bits' errors from "model_trimdac ..." lines
  fit_vcm_pole(f, h, k, c_byp)    the VCM divider's Thevenin resistance from |VCM/VDD|
  noise_out_rms(...)              the input stage's noise at the driver's output over a band
  read_record(path, n)            the model bench's record (OUTP - OUTN, VDD, load current)
  thdn(v, dt, f0, ...)            THD+N of whole periods in a band, and the fundamental's amplitude
  tone_amplitude(v, dt, f)        the amplitude of one frequency over whole periods
  psrr_linear(p, f, ...)          the loop's small-signal PSRR (the thesis's analysis, both networks)
"""
import math
import re

import numpy as np

K_BOLTZMANN = 1.380649e-23


class FitError(Exception):
    pass


def read_table(path, columns):
    """A wrdata file: a header line of names, then rows of `columns` numbers."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise FitError(f"{path}: no data")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise FitError(f"{path}: a row of {len(words)} columns, not {columns}: {line[:60]!r}")
        try:
            rows.append([float(w) for w in words])
        except ValueError as error:
            raise FitError(f"{path}: not a number in {line[:60]!r}") from error
    data = np.array(rows)
    if not len(rows):
        raise FitError(f"{path}: no data")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value that is not finite")
    return data


def fit_amplifier(f, mag, ph):
    """(A0, GBW) of the model's one-pole amplifier A0/(1 + j f A0/GBW): A0 the gain at the lowest
    frequency (phase within 5 deg of zero), GBW the median of |A| f where the phase lies within
    10 deg of -90 deg (the amplifier integrates there). A curve with no such stretch fails. The
    fit keeps the two ends, not the middle: int2's folded cascode in its network shows a pole near
    1 kHz (its output resistance against C4 and the summing node's 100 k) and a zero near 50 kHz
    (where that load becomes the 100 k), so between them the one-pole model's gain is high by up
    to 4.5 times, at gains of 200 and more: its loop's errors stay under 1/200."""
    f, mag, ph = (np.asarray(x, float) for x in (f, mag, ph))
    if len(f) < 5 or np.any(mag <= 0) or np.any(np.diff(f) <= 0):
        raise FitError("too few points, a zero magnitude or unsorted frequencies for the amplifier")
    if abs(ph[0]) > math.radians(5):
        raise FitError(f"the amplifier's phase at {f[0]:g} Hz is {math.degrees(ph[0]):.1f} deg, not its DC gain")
    a0 = float(mag[0])
    integ = (np.abs(ph + math.pi / 2) < math.radians(10)) & (mag > 1) & (mag < a0 / 10)
    if integ.sum() < 3:
        raise FitError("the amplifier's curve has no stretch at -90 deg above its pole")
    gbw = float(np.median(mag[integ] * f[integ]))
    return a0, gbw


def fit_network(f, vsa, von, c_gnd=0.0, band=(1e3, 2e4)):
    """(G, C) of a summing node driven by 1 A: 1 = V(sa) (G + j w c_gnd) + j w C (V(sa) - V(on)),
    G the network's conductance to AC ground and C the integrating capacitor to the output, by
    least squares over the band (real and imaginary parts)."""
    f = np.asarray(f, float)
    vsa, von = np.asarray(vsa, complex), np.asarray(von, complex)
    use = (f >= band[0]) & (f <= band[1])
    if use.sum() < 3:
        raise FitError("too few points of the summing node's response in its band")
    w = 2 * math.pi * f[use]
    rhs = 1 - 1j * w * c_gnd * vsa[use]
    cols = np.column_stack([vsa[use], 1j * w * (vsa[use] - von[use])])
    m = np.vstack([cols.real, cols.imag])
    b = np.concatenate([rhs.real, rhs.imag])
    (g, c), *_ = np.linalg.lstsq(m, b, rcond=None)
    if g <= 0 or c <= 0:
        raise FitError(f"the summing node is not a conductance and a capacitor (G {g:.3g}, C {c:.3g})")
    err = np.max(np.abs(m @ [g, c] - b))
    if err > 0.02:
        raise FitError(f"a conductance and a capacitor do not fit the summing node (residual {err:.3g})")
    return float(g), float(c)


def fit_admittance(f, mag, ph, band=(1e3, 2e4)):
    """(G, C) of Y = G + j 2 pi f C over the band (mean of Re Y, least squares of Im Y on 2 pi f)."""
    f, mag, ph = (np.asarray(x, float) for x in (f, mag, ph))
    use = (f >= band[0]) & (f <= band[1])
    if use.sum() < 3:
        raise FitError("too few points of the admittance in its band")
    y = mag[use] * np.exp(1j * ph[use])
    g = float(np.mean(y.real))
    w = 2 * math.pi * f[use]
    c = float(np.dot(w, y.imag) / np.dot(w, w))
    if g <= 0 or c <= 0:
        raise FitError(f"the admittance is not a conductance and a capacitance (G {g:.3g}, C {c:.3g})")
    spread = np.max(np.abs(y.real - g)) / g
    if spread > 0.05:
        raise FitError(f"Re(Y) moves {spread * 100:.1f} % across the band: not a conductance")
    return g, c


def crossings(t, y, level):
    """[(time, +1 rising or -1 falling)] where y crosses level, linearly interpolated."""
    t, y = np.asarray(t, float), np.asarray(y, float) - level
    s = np.sign(y)
    s[s == 0] = 1
    idx = np.where(np.diff(s) != 0)[0]
    out = []
    for i in idx:
        tc = t[i] + (0 - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
        out.append((float(tc), 1 if y[i + 1] > y[i] else -1))
    return out


def fit_comparator(t, d, out, vhalf):
    """(rising delay, falling delay) in ns: each crossing of the input difference d through zero to
    the output's next crossing of vhalf in the same direction; every input crossing must have one,
    and the delays of each direction must agree within 0.1 ns."""
    ins, outs = crossings(t, d, 0.0), crossings(t, out, vhalf)
    if len(ins) < 2 or not any(k > 0 for _, k in ins) or not any(k < 0 for _, k in ins):
        raise FitError("the comparator's input does not cross in both directions")
    delays = {1: [], -1: []}
    for tc, k in ins:
        later = [to for to, ko in outs if to > tc and ko == k]
        if not later:
            raise FitError(f"no output edge after the input crossing at {tc * 1e9:.1f} ns")
        delays[k].append((later[0] - tc) * 1e9)
    for k, values in delays.items():
        if max(values) - min(values) > 0.1:
            raise FitError(f"the comparator's {'rising' if k > 0 else 'falling'} delays disagree: {values}")
    return float(np.mean(delays[1])), float(np.mean(delays[-1]))


def fit_bridge(runs, pvdd):
    """(TOFF, TDT in ns, VF in V) from runs [(t, v_in, v_out, i_load, rising)]: an input edge (its
    crossing of pvdd/2) to the output's crossing of pvdd/2. When the load current itself moves the
    output (a falling edge with current out of the half, a rising one with current into it) the
    delay is the turn-off, TOFF; otherwise the output waits on a body diode until the other switch
    turns on, TOFF + TDT, and the diode's drop VF is the excursion beyond the rail meanwhile. Needs
    both kinds."""
    short, long_, vf = [], [], []
    for t, vin, vout, i_load, rising in runs:
        ins = [tc for tc, k in crossings(t, vin, pvdd / 2) if k == (1 if rising else -1)]
        outs = [tc for tc, k in crossings(t, vout, pvdd / 2) if k == (1 if rising else -1)]
        if len(ins) != 1 or not outs or outs[0] < ins[0]:
            raise FitError("a bridge run without one input edge and an output edge after it")
        delay = (outs[0] - ins[0]) * 1e9
        if abs(i_load) < 0.05:
            raise FitError(f"a bridge run at {i_load:.3g} A: too little current to tell the edges apart")
        follows = (i_load > 0) != rising
        if follows:
            short.append(delay)
        else:
            long_.append(delay)
            vf.append(-float(np.min(vout)) if rising else float(np.max(vout)) - pvdd)
    if not short or not long_:
        raise FitError("the bridge runs need edges with the load current of each sign")
    toff = float(np.mean(short))
    tdt = float(np.mean(long_)) - toff
    if tdt <= 0:
        raise FitError(f"the waiting edges are not later than the others ({tdt:.3g} ns)")
    return toff, tdt, float(np.mean(vf))


def fit_triangle(t, u, t0, t1):
    """(Vpp, mean) of the triangle u = TRI - VH over [t0, t1] (mean by trapezoids)."""
    t, u = np.asarray(t, float), np.asarray(u, float)
    use = (t >= t0) & (t <= t1)
    if use.sum() < 100 or t[0] > t0 or t[-1] < t1:
        raise FitError("the triangle's record does not cover its window")
    vpp = float(u[use].max() - u[use].min())
    mean = float(np.trapezoid(u[use], t[use]) / (t[use][-1] - t[use][0]))
    if vpp <= 0:
        raise FitError("no triangle")
    return vpp, mean


_DAC = re.compile(r"^model_trimdac code (\d+) half ([01]) = (\S+)\s*$")
DAC_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255)


def fit_trimdac(lines):
    """({ILSB, E0..E7, EF, EH}, the largest carry step in LSB) from the deck's lines: the currents
    at DAC_CODES with HALF low and at 128 with HALF high. The model's current is linear in the bits'
    weights w_k = 2^k (1 + Ek) ILSB and the fixed cell's 128 (1 + EF) ILSB, so they are fitted by
    least squares over the codes (the cells' drains move a little with the code, so single bits
    alone would not add up to the carries); ILSB spreads the bits' 255 units evenly; EH from the half
    cell's step, -(1 + EH) ILSB/2. The carries (2^k - 1 to 2^k) are the deck's own currents."""
    found = {}
    for line in lines:
        m = _DAC.match(line.strip())
        if m:
            try:
                found[(int(m[1]), int(m[2]))] = float(m[3])
            except ValueError as error:
                raise FitError(f"not a number: {line!r}") from error
    missing = [c for c in DAC_CODES if (c, 0) not in found] + ([] if (128, 1) in found else ["128 half"])
    if missing:
        raise FitError(f"trim DAC codes missing: {missing[:3]}")
    rows = [[(c >> k) & 1 for k in range(8)] + [-1] for c in DAC_CODES]
    current = np.array([found[(c, 0)] for c in DAC_CODES])
    w, *_ = np.linalg.lstsq(np.array(rows, float), current, rcond=None)
    ilsb = float(np.sum(w[:8]) / 255.0)
    if ilsb <= 0:
        raise FitError(f"the trim DAC's bits do not add current ({ilsb:.3g} A)")
    params = {"DAC_ILSB": ilsb}
    for k in range(8):
        params[f"DAC_E{k}"] = float(w[k] / (2 ** k * ilsb) - 1)
    params["DAC_EF"] = float(w[8] / (128 * ilsb) - 1)
    params["DAC_EH"] = -(found[(128, 1)] - found[(128, 0)]) / (0.5 * ilsb) - 1
    for key, value in params.items():
        if key != "DAC_ILSB" and abs(value) > 0.5:
            raise FitError(f"{key} = {value:.3g}: a cell 50 % off its weight is not a trim DAC")
    steps = [(found[(2 ** k, 0)] - found[(2 ** k - 1, 0)]) / ilsb for k in range(1, 8)]
    return params, float(max(steps, key=abs))


def fit_vcm_pole(f, h, k, c_byp, band=(1e3, 1e5)):
    """The Thevenin resistance R of the VCM divider from |VCM/VDD| = k/|1 + j w R C| over the band."""
    f, h = np.asarray(f, float), np.asarray(h, float)
    use = (f >= band[0]) & (f <= band[1])
    if use.sum() < 2 or np.any(h[use] <= 0) or np.any(h[use] >= k):
        raise FitError("the VCM pin's response does not fall below its divider ratio in the band")
    r = np.sqrt((k / h[use]) ** 2 - 1) / (2 * math.pi * f[use] * c_byp)
    if np.max(r) / np.min(r) > 1.05:
        raise FitError("the VCM pin's response is not one pole")
    return float(np.mean(r))


def fit_lag(f, phase, f0):
    """The time constant of a first-order lag from its phase (rad) at f0 (interpolated)."""
    f, phase = np.asarray(f, float), np.asarray(phase, float)
    if not f[0] <= f0 <= f[-1]:
        raise FitError(f"{f0:g} Hz is outside the response")
    ph = float(np.interp(f0, f, phase))
    if not -math.pi / 2 < ph <= 0:
        raise FitError(f"a phase of {math.degrees(ph):.1f} deg is no first-order lag")
    return math.tan(-ph) / (2 * math.pi * f0)


def fit_tracking(t, u, vdd, period, f0, t0, periods):
    """How the triangle's mean follows VH: u = TRI - VH averaged over each carrier period, its f0
    part over whole periods from t0, against VDD's f0 part (VH = VDD/2): {error: |u_f0|/|vdd_f0|
    (so the error for 100 mV of ripple is 0.1 x error), phase_deg: its phase against VDD's, tau:
    the first-order lag of the triangle's mean behind VH that gives the same error,
    |u|/(|vh| w) = 2 error/w}."""
    t, u, vdd = (np.asarray(x, float) for x in (t, u, vdd))
    if t[0] > t0 or t[-1] < t0 + periods / f0 + period:
        raise FitError("the triangle's record does not cover its ripple window")
    n = int(round(period / 20e-9))
    grid = np.arange(t[0], t[-1], period / n)
    ug = np.interp(grid, t, u)
    mean = np.convolve(ug, np.ones(n) / n, mode="valid")
    tm = grid[:len(mean)] + period / 2
    use = (tm >= t0) & (tm <= t0 + periods / f0)
    tw, mw = tm[use], mean[use]
    phase = np.exp(-2j * math.pi * f0 * tw)
    # the carrier-period mean passes f0 with sinc(f0 period): divided back out
    um = 2 * np.trapezoid(mw * phase, tw) / (tw[-1] - tw[0]) / np.sinc(f0 * period)
    sv = (t >= t0) & (t <= t0 + periods / f0)
    vm = 2 * np.trapezoid(vdd[sv] * np.exp(-2j * math.pi * f0 * t[sv]), t[sv]) / (t[sv][-1] - t[sv][0])
    if abs(vm) < 1e-3:
        raise FitError("no ripple on VDD in the triangle's record")
    err = abs(um) / abs(vm)
    return {"error": err, "phase_deg": math.degrees(np.angle(um / vm)),
            "tau": 2 * err / (2 * math.pi * f0)}


def noise_out_rms(f, e_out_amp, f_a, a_mag, g_sum, c_sum, gain, temp_c, band=(20.0, 20e3)):
    """The input stage's noise at the driver's output (V rms over the band), differential:
    v^2 = |1 + gain + j w Rfb C|^2 (e_ota^2 + 8 k T Re(Y)/|Y|^2), with e_ota = (the OTA's output noise
    density)/|A| (A, its gain in the network, interpolated at f in log-log), Y = g_sum + j w c_sum the
    summing node's admittance (both resistors' thermal noise, each side), Rfb = (1 + gain)/g_sum. In
    the loop the summing node is a virtual ground, so both terms reach the output through Rfb |Y|.
    The trim DAC's and the switches' own noise are not in it."""
    f, e_out_amp = np.asarray(f, float), np.asarray(e_out_amp, float)
    use = (f >= band[0]) & (f <= band[1])
    if f[0] > band[0] * 1.0001 or f[-1] < band[1] * 0.9999 or use.sum() < 5:
        raise FitError("the noise record does not cover the band")
    if np.any(e_out_amp <= 0) or g_sum <= 0 or c_sum <= 0:
        raise FitError("a noise density or an admittance that is not positive")
    # the band's own edges, interpolated in log-log, then every point inside
    fb = np.concatenate(([band[0]], f[use & (f > band[0]) & (f < band[1])], [band[1]]))
    eb = np.exp(np.interp(np.log(fb), np.log(f), np.log(e_out_amp)))
    a = np.exp(np.interp(np.log(fb), np.log(f_a), np.log(a_mag)))
    e_ota = eb / a
    w = 2 * math.pi * fb
    y2 = g_sum ** 2 + (w * c_sum) ** 2
    rfb = (1 + gain) / g_sum
    thermal = 8 * K_BOLTZMANN * (temp_c + 273.15) * g_sum / y2
    density2 = rfb ** 2 * y2 * (e_ota ** 2 + thermal)
    return float(math.sqrt(np.trapezoid(density2, fb)))


def read_record(path, n, columns=5):
    """The model bench's record: n rows of OUTP - OUTN (V), VDD (V), load current (A), the bridge's
    common mode (V) and the triangle minus int2's output common mode (V)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"the model's record {path} can't be read: {error}") from error
    if data.shape != (n, columns) or not np.all(np.isfinite(data)):
        raise FitError(f"the model's record has shape {data.shape}, not {(n, columns)}, or a value that is not finite")
    return data


def _whole(v, dt, f0):
    cycles = len(v) * dt * f0
    if len(v) < 16 or abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise FitError(f"{len(v)} samples of {dt:g} s are not whole periods of {f0:g} Hz")
    return int(round(cycles))


def tone_amplitude(v, dt, f0):
    """Amplitude of the f0 component over whole periods (a DFT bin)."""
    v = np.asarray(v, float)
    cycles = _whole(v, dt, f0)
    spectrum = np.fft.rfft(v) / len(v) * 2
    return float(abs(spectrum[cycles]))


def thdn(v, dt, f0, f_max=20e3, f_min=20.0, noise_rms=0.0):
    """(THD+N as a fraction of the fundamental's rms, the fundamental's amplitude): every bin in
    [f_min, f_max] but the fundamental's, over whole periods of f0, plus noise_rms (an estimate of
    random noise that the record does not hold) in quadrature."""
    v = np.asarray(v, float)
    cycles = _whole(v, dt, f0)
    spectrum = np.fft.rfft(v) / len(v) * 2
    freqs = np.arange(len(spectrum)) / (len(v) * dt)
    if f_max > freqs[-1]:
        raise FitError("the band reaches past the record's Nyquist frequency")
    fund = abs(spectrum[cycles])
    if fund <= 0:
        raise FitError("no fundamental")
    band = (freqs >= f_min) & (freqs <= f_max)
    band[cycles] = False
    rest2 = float(np.sum(np.abs(spectrum[band]) ** 2) / 2) + noise_rms ** 2
    return math.sqrt(rest2) / (fund / math.sqrt(2)), float(fund)


def psrr_linear(p, f=20e3, board=True):
    """The driver's PSRR (dB) at f from its small-signal equations with the model's parameters p
    (the defines of model/params.svh, the mismatch among them): the analysis of "Analysis and Design
    of Switching Amplifiers for Smartphones", section 3.3.1 (its eq. 3.15, there for int1's network
    alone), with both networks' branch mismatch, the amplifiers' one-pole gains, the PWM stage as
    its gain PVDD/Vpp = 2.5/KSLOPE on the comparators' inputs against the triangle's mean, the
    bridge's common mode at PVDD/2, VH = VDD/2 (its lag VH_TAU, the triangle's TRI_TAUTRK), VCM
    quiet (its attenuation A is over 10^4 with the board's 1 uF: taken as infinite), the inputs at
    VCM, and int1's supply paths (the OTA's PSR, PSRD; the trim DAC's DACG, DACC). board: the
    board's PVDD network (50 mohm into 10 uF with 10 mohm) between the ripple and PVDD, as the
    benches have it; VDD is the reference. The comparators' delays and the dead time are left out
    (0.3 deg of 20 kHz)."""
    w = 2 * math.pi * f
    s = 1j * w
    dv = 1.0
    dp = dv * ((1 + s * 10e-6 * 0.01) / (1 + s * 10e-6 * 0.06) if board else 1.0)

    def amp(a0, gbw):
        return a0 / (1 + s * a0 / gbw)

    a1, a2 = amp(p["INT1_A0"], p["INT1_GBW"]), amp(p["INT2_A0"], p["INT2_GBW"])
    r1, r2 = p["INT1_R"] * (1 - p["INT1_A"]), p["INT1_R"] * (1 + p["INT1_A"])
    f1, f2 = p["INT1_RFB"] * (1 - p["INT1_B"]), p["INT1_RFB"] * (1 + p["INT1_B"])
    c1, c2 = p["INT1_C"] * (1 - p["INT1_CM"]), p["INT1_C"] * (1 + p["INT1_CM"])
    r3, r4 = p["INT2_R"] * (1 - p["INT2_A"]), p["INT2_R"] * (1 + p["INT2_A"])
    f3, f4 = p["INT2_RFB"] * (1 - p["INT2_B"]), p["INT2_RFB"] * (1 + p["INT2_B"])
    c3, c4 = p["INT2_C"] * (1 - p["INT2_CM"]), p["INT2_C"] * (1 + p["INT2_CM"])
    g = 2.5 / p["TRI_KSLOPE"]
    vh = p["VH_K"] * dv / (1 + s * p["VH_TAU"])
    tcm = vh / (1 + s * p["TRI_TAUTRK"])
    vos = (p["INT1_PSR"] + s * p["INT1_PSRD"]) * dv
    idac = (p["INT1_DACG"] + s * p["INT1_DACC"]) * dv
    # unknowns: sa sb op1 on1 sa2 sb2 op2 on2 outp outn
    m = np.zeros((10, 10), complex)
    r = np.zeros(10, complex)
    SA, SB, OP1, ON1, SA2, SB2, OP2, ON2, OUTP, OUTN = range(10)
    m[0, SA], m[0, OUTN], m[0, ON1] = -1 / r1 - 1 / f1 - s * c1, 1 / f1, s * c1
    r[0] = -idac / 2
    m[1, SB], m[1, OUTP], m[1, OP1] = -1 / r2 - 1 / f2 - s * c2, 1 / f2, s * c2
    r[1] = idac / 2
    m[2, OP1], m[2, ON1], m[2, SA], m[2, SB] = 1, -1, -a1, a1
    r[2] = a1 * vos
    m[3, OP1], m[3, ON1] = 1, 1
    m[4, SA2], m[4, OP1], m[4, OUTN], m[4, ON2] = -1 / r3 - 1 / f3 - s * c3, 1 / r3, 1 / f3, s * c3
    m[5, SB2], m[5, ON1], m[5, OUTP], m[5, OP2] = -1 / r4 - 1 / f4 - s * c4, 1 / r4, 1 / f4, s * c4
    m[6, OP2], m[6, ON2], m[6, SA2], m[6, SB2] = 1, -1, -a2, a2
    m[7, OP2], m[7, ON2] = 1, 1
    r[7] = 2 * vh
    m[8, OUTP], m[8, OP2] = 1, -g
    r[8] = 0.5 * dp - g * tcm
    m[9, OUTN], m[9, ON2] = 1, -g
    r[9] = 0.5 * dp - g * tcm
    x = np.linalg.solve(m, r)
    out = abs(x[OUTP] - x[OUTN])
    if out == 0:
        return math.inf
    return 20 * math.log10(abs(dv) / out)
