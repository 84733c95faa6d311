"""Measurements of achene-bridge's benches: reading ngspice data, averages over whole carrier
periods, the 20 kHz fourth-order measurement filter, single-frequency amplitudes and step overshoot.

Every function raises MeasureError where its input is missing, garbled or too short to decide: a
measurement that cannot be made is never a zero or a pass.
"""
import math
import re
from decimal import Decimal
from pathlib import Path

import numpy as np
from scipy import signal


class MeasureError(Exception):
    """The measurement can't be made from what it was given."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array}, with the scale under 'time'. Names are lower case, as ngspice keeps them.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, too few for a waveform")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path}: first line is not a header starting with 'time'")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not have the header's {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite values")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return {name.lower(): rows[:, k] for k, name in enumerate(names)}


def _check(t, y):
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite samples")
    return t, y


def window_mean(t, y, t0, t1):
    """Mean of the piecewise-linear waveform y(t) over [t0, t1] (exact trapezoid integral)."""
    t, y = _check(t, y)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:g}..{t1:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt) / (t1 - t0))


def period_mean(t, y, t0, period, count):
    """Mean over `count` whole carrier periods from t0."""
    if count < 1 or period <= 0:
        raise MeasureError("a period mean needs a positive period and at least one period")
    return window_mean(t, y, t0, t0 + count * period)


def loop_mean(t, out, state, t0, period, count, tau):
    """DC that an integrating loop holds at its output, from count + 1 whole periods from t0.

    A loop whose integrator (time constant tau, state `state`) integrates its output error obeys
    tau * d(state)/dt = x - out. Averaged over every start within one period, this is exact:
    mean over [t0 + P, t0 + (n+1) P] of the period average of out, plus tau times the change of the
    state's period average (over [t0, t0 + P] and [t0 + n P, t0 + (n+1) P]) divided by n P, is the
    mean of x: the DC the loop settles to, whatever zero-mean limit cycle the window catches.
    """
    if count < 1 or period <= 0:
        raise MeasureError("the loop mean needs a positive period and at least one period")
    t, out = _check(t, out)
    t, state = _check(t, state)
    end = t0 + (count + 1) * period
    if not (t[0] <= t0 and end <= t[-1]):
        raise MeasureError(f"{count + 1} periods from {t0:g} s do not fit the record")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (out[1:] + out[:-1]) * np.diff(t))))
    grid = np.linspace(t0 + period, end, 64 * count + 1)
    moving = (np.interp(grid, t, cumulative) - np.interp(grid - period, t, cumulative)) / period
    averaged = float(np.trapezoid(moving, grid) / (grid[-1] - grid[0]))
    first = period_mean(t, state, t0, period, 1)
    last = period_mean(t, state, t0 + count * period, period, 1)
    return averaged + tau * (last - first) / (count * period)


def moving_period_mean(t, y, period, dt):
    """The carrier-period average of y on a uniform grid of step dt: (grid, average).

    The value at grid time g is the mean of y over [g - period, g].
    """
    t, y = _check(t, y)
    if not (0 < dt <= period < t[-1] - t[0]):
        raise MeasureError("the record must be longer than one period, and dt no longer than a period")
    grid = np.arange(t[0], t[-1], dt)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    at = np.interp(grid, t, cumulative)
    before = np.interp(grid - period, t, cumulative)
    keep = grid - period >= t[0]
    return grid[keep], (at[keep] - before[keep]) / period


def edges(t, y, level, rising=True):
    """Times where y crosses level upwards (rising) or downwards, by linear interpolation."""
    t, y = _check(t, y)
    above = y > level
    idx = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return t[idx] + (level - y[idx]) * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def first_edge(t, y, level, rising=True, after=None):
    """The first crossing of level (after a time, if given); MeasureError if there is none."""
    found = edges(t, y, level, rising)
    if after is not None:
        found = found[found > after]
    if not len(found):
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}" +
                           (f" after {after:g} s" if after is not None else ""))
    return float(found[0])


def lowpass4(t, y, fc=20e3, dt=5e-9):
    """y(t) through a fourth-order Butterworth low-pass at fc, on a uniform grid of step dt.

    The waveform is taken as piecewise linear and averaged over each step of dt (so that pulses
    narrower than dt keep their area), then filtered from rest by the filter's bilinear image, which
    at dt = 5 ns is the analogue filter to well within 0.01 dB below 1 MHz. Returns (grid, filtered),
    the grid at the ends of the steps.
    """
    t, y = _check(t, y)
    if fc <= 0 or dt <= 0 or fc * dt > 0.01:
        raise MeasureError("the filter needs fc > 0 and a step of less than a hundredth of 1/fc")
    edges_ = np.arange(t[0], t[-1], dt)
    if len(edges_) < 16:
        raise MeasureError("record too short for the filter")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    area = np.diff(np.interp(edges_, t, cumulative)) / dt
    sos = signal.butter(4, fc, btype="low", fs=1.0 / dt, output="sos")
    return edges_[1:], signal.sosfilt(sos, area)


def tone(t, y, freq, t0, periods=1):
    """Complex amplitude of the freq component of y over whole periods from t0: A e^{j phi} with
    y ~ |A| cos(2 pi f t + phi). The integral runs over the record's own points (trapezoids), so
    pulses narrower than any fixed grid (a bridge's ns-wide idle pulses) keep their area."""
    t, y = _check(t, y)
    t1 = t0 + periods / freq
    if not (t[0] <= t0 and t1 <= t[-1]):
        raise MeasureError(f"{periods} period(s) of {freq:g} Hz from {t0:g} s do not fit the record")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    phase = np.exp(-2j * math.pi * freq * tt)
    return complex(2.0 * np.trapezoid(yy * phase, tt) / (t1 - t0))


def overshoot_pct(t, y, t_step, t_end):
    """Overshoot of a step response in percent: how far y goes past its final value, relative to
    the step's size. The initial value is y just before t_step, the final one the mean of the last
    fifth of [t_step, t_end]. A step of either sign is measured; a step too small fails."""
    t, y = _check(t, y)
    if not (t[0] < t_step < t_end <= t[-1]):
        raise MeasureError("the step and its end must lie inside the record")
    before = t < t_step
    if not np.any(before):
        raise MeasureError("no sample before the step")
    initial = float(y[before][-1])
    final = window_mean(t, y, t_end - 0.2 * (t_end - t_step), t_end)
    size = final - initial
    if abs(size) < 1e-9:
        raise MeasureError("the step response has no size")
    after = (t >= t_step) & (t <= t_end)
    peak = float(np.max(y[after] * math.copysign(1.0, size))) * math.copysign(1.0, size)
    return max(0.0, 100.0 * (peak - final) / size)


_SCALE = {"f": "1e-15", "p": "1e-12", "n": "1e-9", "u": "1e-6", "m": "1e-3", "k": "1e3", "meg": "1e6",
          "g": "1e9", "t": "1e12", "mil": "25.4e-6"}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", re.I)


def spice_number(text):
    """A SPICE number with its scale suffix: '20u' -> 2e-05, '1.05m' -> 0.00105, '2meg' -> 2e6."""
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a plain SPICE number")
    # In decimal, so that '50u' + '1m' is the double nearest 1.05e-3, as '1.05m' is.
    return float(Decimal(match[1]) * Decimal(_SCALE.get((match[2] or "").lower(), "1")))


def deck_params(path, names):
    """Values of the named parameters of a deck's .param lines, as plain SPICE numbers.

    A bench's timing stands once, in its deck; its post script reads it here. A parameter that is
    missing, given twice, or given as an expression fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not re.match(r"\s*\.param\s", line, re.I):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line.split(None, 1)[1]):
            name = name.lower()
            if name in found:
                raise MeasureError(f"{path}: parameter {name} is given twice")
            found[name] = value
    out = {}
    for name in names:
        if name.lower() not in found:
            raise MeasureError(f"{path}: no .param {name}")
        out[name] = spice_number(found[name.lower()])
    return out


def post(name, datafile, figures):
    """A bench's post script: figures(data) on $SIGNOFF_DIR/datafile, printed as 'name = value'.
    Returns the exit code; a measurement that can't be made prints an error line and returns 1."""
    import os
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(read_wrdata(folder / datafile))
    except (MeasureError, KeyError) as error:
        print(f"Error: {name} post: {error}")
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0
