"""Post script of the cal bench: reads cal.dat in $SIGNOFF_DIR and prints the figures.

  t_cal_us       EN rising (DVDD/2 at the pin) to DONE rising (DVDD/2)
  offset_mv      |mean(OUTP - OUTN)| over whole carrier periods from 10 us after RUN to the end, as the
                 loop holds it: the window mean plus int1's charge change over the window
                 (tau1 = Rfb*C1 = 8 us times the change of int1's period-averaged output over the
                 window's length; measure.loop_mean), so that the idle limit cycle that the transient
                 shows does not enter
  offset_window_mv  the plain window mean, |mean(OUTP - OUTN)| over the same whole periods
  offset_raw_mv  the untrimmed output offset, from int1's ramp in the first SAR step (code 128):
                 Rfb*C1*slope + Rfb*ILSB/2 (the half-LSB cell is on during decisions), with the
                 design values Rfb = 200 k, C1 = 40 pF, ILSB = 1 uA/256
  pop_mv         peak |OUTP - OUTN| through the 20 kHz fourth-order low-pass, from 20 us before RUN on
  vcm_err_mv     |VCM - VDD/2| at the start, from the operating point with EN low (second review, case 4)
  iq_ma          all supply current (VDD + PVDD + DVDD), mean over the same whole periods, unmuted
  trim_code      the final trim code, read from the level-shifted trim bits
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

RFB, C1, ILSB = 200e3, 40e-12, 1e-6 / 256
TAU1 = RFB * C1
PERIOD = 4e-6


def switching(t, v, level, start, stop):
    """How many times v crosses level between start and stop."""
    window = (t >= start) & (t <= stop)
    above = v[window] > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def figures(data, vdd, dvdd):
    t = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    t_en = measure.first_edge(t, data["v(en)"], dvdd / 2)
    t_done = measure.first_edge(t, data["v(done)"], dvdd / 2, after=t_en)
    t_run = measure.first_edge(t, data["v(xdut.run5)"], vdd / 2, after=t_en)
    out = {"t_cal_us": (t_done - t_en) * 1e6}
    # VCM as the operating point with EN low left it (solved, not preset): its error from VDD/2.
    out["vcm_err_mv"] = abs(data["v(vcm)"][0] - vdd / 2) * 1e3

    # Whole carrier periods from a clock edge 10 us after RUN to the end of the record.
    t0 = measure.first_edge(t, data["v(clk)"], dvdd / 2, after=t_run + 10e-6)
    count = int((t[-1] - t0) / PERIOD)
    if count < 6:
        raise measure.MeasureError(f"only {count} whole carrier periods after RUN: the record is too short")
    o1 = data["v(xdut.o1p)"] - data["v(xdut.o1n)"]
    # A bridge that does not switch holds OUTP - OUTN at zero, which would read as no offset and no
    # pop: each half must switch about twice a carrier period in CAL's SAR steps and in RUN's window.
    t_rel = measure.first_edge(t, data["v(xdut.rst15)"], vdd / 2, rising=False, after=t_en)
    for name in ("v(outp)", "v(outn)"):
        for label, start, stop in (("CAL", t_rel, t_done), ("RUN", t0, t[-1])):
            crossings = switching(t, data[name], vdd / 2, start, stop)
            if crossings < 1.5 * (stop - start) / PERIOD:
                raise measure.MeasureError(f"{name[2:-1].upper()} crossed VDD/2 {crossings} times in "
                                           f"{(stop - start) * 1e6:.0f} us of {label}: the bridge does not switch")
    out["offset_mv"] = abs(measure.loop_mean(t, diff, o1, t0, PERIOD, count - 1, TAU1)) * 1e3
    out["offset_window_mv"] = abs(measure.period_mean(t, diff, t0, PERIOD, count)) * 1e3
    supply = data["i(vivdd)"] + data["i(vipvdd)"] + data["i(vidvdd)"]
    out["iq_ma"] = measure.period_mean(t, supply, t0, PERIOD, count) * 1e3

    # int1's ramp in the first SAR step (released at t_rel), averaged over its first and last whole periods.
    early = measure.period_mean(t, o1, t_rel, PERIOD, 1)
    late = measure.period_mean(t, o1, t_rel + 5 * PERIOD, PERIOD, 1)
    slope = (late - early) / (5 * PERIOD)
    out["offset_raw_mv"] = abs(TAU1 * slope + RFB * ILSB / 2) * 1e3

    grid, filtered = measure.lowpass4(t, diff, 20e3, 5e-9)
    window = grid >= t_run - 20e-6
    out["pop_mv"] = float(abs(filtered[window]).max()) * 1e3

    bits = [data.get(f"v(xdut.t{k}5)") for k in range(8)]
    if all(bit is not None for bit in bits):
        out["trim_code"] = sum((1 << k) for k, bit in enumerate(bits) if bit[-1] > vdd / 2)
    return out


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "5"))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    return measure.post("cal", "cal.dat", lambda data: figures(data, vdd, dvdd))


if __name__ == "__main__":
    sys.exit(main())
