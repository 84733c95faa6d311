"""Figures of the trim bench (benches/trim.py calls figures()); run by hand, it reads trim.dat in
$SIGNOFF_DIR and prints them.

int1 integrates d(o1)/dt = [I - (OUTP - OUTN)/Rfb] / C1 with its inputs at VCM, where I is all of its
summing-node current but the feedback's: trim DAC, the OTA's offset through the network, leakage. In
RUN the loop holds int1 still, so the output's DC is Rfb x I = mean(OUTP - OUTN) + tau1 x d(o1)/dt,
tau1 = Rfb x C1; with the bridge halves in phase the first term is their width mismatch, the second
int1's ramp. measure.loop_mean takes both over whole carrier periods.

  offset_mv         |Rfb x I| at the final code, from the RUN window after DONE: int1 released open
                    loop (the bridge halves still in phase from the bench square), the half-LSB cell
                    off as in RUN; whole periods from 1 us after RUN to the end of the record (5 or
                    more)
  offset_raw_mv     |Rfb x I| at code 128: the first SAR step (6 periods from 1 us after int1's
                    release; the code is checked to be 128), plus Rfb x ILSB/2, since the half-LSB
                    cell (on during CAL decisions) takes ILSB/2 off I
  offset_bridge_mv  |mean(OUTP - OUTN)| over the RUN window: the bridge halves' share alone
  t_cal_us          EN rising (DVDD/2 at the pin) to DONE rising (DVDD/2)
  trim_code         the final code from the level-shifted trim bits (checked unchanged over the window)

Rfb, C1 and ILSB are read from the deck's .param line (rfb, c1, ilsb), where the deck says how they
were taken.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

DECK = Path(__file__).resolve().parent / "trim.sp"
PERIOD = 4e-6
MARGIN = 1e-6      # after a release, before the window starts (switch charge, the DAC's settling)
STEP_PERIODS = 6   # a SAR step integrates 6 whole clocks
MIN_RUN_PERIODS = 4


def code_at(data, t_at, vdd):
    """The trim code that the level-shifted bits t05..t75 carry at time t_at."""
    t = data["time"]
    code = 0
    for k in range(8):
        if measure.window_mean(t, data[f"v(t{k}5)"], t_at - 10e-9, t_at) > vdd / 2:
            code |= 1 << k
    return code


def figures(data, vdd, dvdd, params):
    rfb, c1, ilsb = params["rfb"], params["c1"], params["ilsb"]
    if not (rfb > 0 and c1 > 0 and ilsb > 0):
        raise measure.MeasureError("rfb, c1 and ilsb must be positive")
    tau1 = rfb * c1
    t = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    o1 = data["v(o1p)"] - data["v(o1n)"]

    t_en = measure.first_edge(t, data["v(en)"], dvdd / 2)
    t_done = measure.first_edge(t, data["v(done)"], dvdd / 2, after=t_en)
    t_run = measure.first_edge(t, data["v(run5)"], vdd / 2, after=t_en)
    if t_run < t_done - 0.5e-6:
        raise measure.MeasureError(f"RUN at {t_run:g} s before DONE at {t_done:g} s")
    out = {"t_cal_us": (t_done - t_en) * 1e6}

    # Code 128: the first SAR step, int1 released at rst1's first falling edge after EN.
    t_rel = measure.first_edge(t, data["v(rst15)"], vdd / 2, rising=False, after=t_en)
    t0 = t_rel + MARGIN
    t_back = measure.first_edge(t, data["v(rst15)"], vdd / 2, after=t_rel)
    if t_back < t0 + STEP_PERIODS * PERIOD:
        raise measure.MeasureError(f"int1 back in reset {(t_back - t_rel) * 1e6:.3g} us after its release")
    for t_at in (t0 + 10e-9, t0 + STEP_PERIODS * PERIOD):
        code = code_at(data, t_at, vdd)
        if code != 128:
            raise measure.MeasureError(f"the first SAR step runs at code {code}, not 128")
    # The bridge must switch before the first step (the deck starts its square 4 periods ahead).
    before = measure.edges(t, data["v(outp)"], vdd / 2)
    if np.count_nonzero((before > t_rel - 3 * PERIOD) & (before < t_rel)) < 3:
        raise measure.MeasureError("the bridge does not switch in the 3 periods before the first SAR step")
    raw = measure.loop_mean(t, diff, o1, t0, PERIOD, STEP_PERIODS - 1, tau1) + rfb * ilsb / 2
    out["offset_raw_mv"] = abs(raw) * 1e3

    # Final code: the RUN window, int1 released at RUN's edge.
    t0 = t_run + MARGIN
    count = int((t[-1] - t0) / PERIOD)
    if count < MIN_RUN_PERIODS + 1:
        raise measure.MeasureError(f"only {count} whole carrier periods after RUN: the record is too short")
    if any(measure.edges(t, data["v(run5)"], vdd / 2, rising=False) > t_run):
        raise measure.MeasureError("RUN fell inside the window")
    if any(measure.edges(t, data["v(rst15)"], vdd / 2) > t_run):
        raise measure.MeasureError("int1 went back into reset inside the RUN window")
    final = code_at(data, t0 + 10e-9, vdd)
    if code_at(data, t[-1], vdd) != final or code_at(data, t_done, vdd) != final:
        raise measure.MeasureError("the trim code moved after DONE")
    out["trim_code"] = final
    out["offset_mv"] = abs(measure.loop_mean(t, diff, o1, t0, PERIOD, count - 1, tau1)) * 1e3
    out["offset_bridge_mv"] = abs(measure.period_mean(t, diff, t0 + PERIOD, PERIOD, count - 1)) * 1e3
    return out


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "5"))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    try:
        params = measure.deck_params(DECK, ["rfb", "c1", "ilsb"])
    except measure.MeasureError as error:
        print(f"Error: trim post: {error}")
        return 1
    return measure.post("trim", "trim.dat", lambda data: figures(data, vdd, dvdd, params))


if __name__ == "__main__":
    sys.exit(main())
