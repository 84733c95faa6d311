"""Post script of the tone bench: reads tone.dat in $SIGNOFF_DIR and prints the figures.

  overshoot_pct  overshoot of the carrier-period average of OUTP - OUTN after the 250 mV input step
                 at tstep = 330 us, over the 70 us after it
  gain           |OUTP - OUTN| / |INP - INN| at 1 kHz over one whole period from tmeas = 0.45 ms
  pout_w         power into the speaker (8 ohm + 40 uH) over that period: mean(v_load * i_load)
  eff_pct        pout_w over all supply power at the pins (VDD, PVDD, DVDD) in the same period
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

PERIOD, TSTEP, TMEAS, FREQ = 4e-6, 330e-6, 0.45e-3, 1e3


def figures(data):
    t = data["time"]
    vout = data["v(outp)"] - data["v(outn)"]
    vin = data["v(inp)"] - data["v(inn)"]
    out = {}
    grid, avg = measure.moving_period_mean(t, vout, PERIOD, 20e-9)
    out["overshoot_pct"] = measure.overshoot_pct(grid, avg, TSTEP, TSTEP + 70e-6)

    gain_in = measure.tone(t, vin, FREQ, TMEAS)
    if abs(gain_in) < 0.1:
        raise measure.MeasureError(f"the input tone is only {abs(gain_in):.3g} V: the source did not run")
    out["gain"] = abs(measure.tone(t, vout, FREQ, TMEAS)) / abs(gain_in)
    t1 = TMEAS + 1 / FREQ
    pload = measure.window_mean(t, vout * data["i(lspk)"], TMEAS, t1)
    psupply = measure.window_mean(t, data["v(pvdd)"] * data["i(vipvdd)"] + data["v(vdd)"] * data["i(vivdd)"]
                                  + data["v(dvdd)"] * data["i(vidvdd)"], TMEAS, t1)
    if psupply <= 0:
        raise measure.MeasureError(f"supply power {psupply:.3g} W is not positive")
    out["pout_w"] = pload
    out["eff_pct"] = 100 * pload / psupply
    return out


if __name__ == "__main__":
    sys.exit(measure.post("tone", "tone.dat", figures))
