"""Post script of the tone bench: reads tone.dat in $SIGNOFF_DIR and prints the figures.

The bench's timing stands once, in benches/tone.sp's .param line (tstep, tsine, tmeas, tstop),
and is read from there.

  overshoot_pct  overshoot of the carrier-period average of OUTP - OUTN after the 250 mV input step
                 at tstep, over [tstep, tsine] (final value: that window's last fifth)
  gain           |OUTP - OUTN| / |INP - INN| at 1 kHz over one whole period from tmeas
  pout_w         power into the speaker (8 ohm + 40 uH) over that period: mean(v_load * i_load)
  eff_pct        pout_w over all supply power at the pins (VDD, PVDD, DVDD) in the same period
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

DECK = Path(__file__).resolve().parent / "tone.sp"
PERIOD, FREQ = 4e-6, 1e3


def timing(deck=DECK):
    """tstep, tsine, tmeas and tstop from the deck, checked for order: the step's window ends where
    the sine starts, and the measured period starts no earlier and ends inside the run."""
    times = measure.deck_params(deck, ("tstep", "tsine", "tmeas", "tstop"))
    if not (0 < times["tstep"] < times["tsine"] <= times["tmeas"]
            and times["tmeas"] + 1 / FREQ <= times["tstop"]):
        raise measure.MeasureError(f"{deck}: the timing {times} is out of order")
    return times


def figures(data, times):
    t = data["time"]
    vout = data["v(outp)"] - data["v(outn)"]
    vin = data["v(inp)"] - data["v(inn)"]
    out = {}
    grid, avg = measure.moving_period_mean(t, vout, PERIOD, 20e-9)
    out["overshoot_pct"] = measure.overshoot_pct(grid, avg, times["tstep"], times["tsine"])

    tmeas = times["tmeas"]
    gain_in = measure.tone(t, vin, FREQ, tmeas)
    if abs(gain_in) < 0.1:
        raise measure.MeasureError(f"the input tone is only {abs(gain_in):.3g} V: the source did not run")
    out["gain"] = abs(measure.tone(t, vout, FREQ, tmeas)) / abs(gain_in)
    t1 = tmeas + 1 / FREQ
    pload = measure.window_mean(t, vout * data["i(lspk)"], tmeas, t1)
    psupply = measure.window_mean(t, data["v(pvdd)"] * data["i(vipvdd)"] + data["v(vdd)"] * data["i(vivdd)"]
                                  + data["v(dvdd)"] * data["i(vidvdd)"], tmeas, t1)
    if psupply <= 0:
        raise measure.MeasureError(f"supply power {psupply:.3g} W is not positive")
    out["pout_w"] = pload
    out["eff_pct"] = 100 * pload / psupply
    return out


def main():
    try:
        times = timing()
    except measure.MeasureError as error:
        print(f"Error: tone post: {error}")
        return 1
    return measure.post("tone", "tone.dat", lambda data: figures(data, times))


if __name__ == "__main__":
    sys.exit(main())
