"""Plots of the benches' records, for README and the datasheet. Usage:
    plots.py cal  CAL_DAT  OUT_PNG [TITLE]   EN, DONE, int1's ramps, carrier-period average of OUTP - OUTN
    plots.py tone TONE_DAT OUT_PNG [TITLE]   period average of OUTP - OUTN against 4 x the input, and the
                                            bridge outputs over 20 us of the tone"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def cal(data):
    t = data["time"]
    grid, avg = measure.moving_period_mean(t, data["v(outp)"] - data["v(outn)"], 4e-6, 20e-9)
    fig, axes = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True)
    axes[0].plot(t * 1e6, data["v(en)"], label="EN")
    axes[0].plot(t * 1e6, data["v(done)"], label="DONE")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right")
    axes[1].plot(t * 1e6, (data["v(xdut.o1p)"] - data["v(xdut.o1n)"]) * 1e3, lw=0.6)
    axes[1].set_ylabel("int1 OP-ON (mV)")
    axes[2].plot(grid * 1e6, avg * 1e3, lw=0.8)
    axes[2].set_ylabel("OUTP-OUTN, period avg (mV)")
    axes[2].set_xlabel("time (us)")
    return fig, axes


def tone(data):
    t = data["time"]
    grid, avg = measure.moving_period_mean(t, data["v(outp)"] - data["v(outn)"], 4e-6, 0.2e-6)
    fig, axes = plt.subplots(2, 1, figsize=(8, 5.5))
    axes[0].plot(grid * 1e3, avg, lw=0.8, label="OUTP-OUTN, carrier-period average")
    axes[0].plot(t * 1e3, 4 * (data["v(inp)"] - data["v(inn)"]), lw=0.6, label="4 x (INP-INN)")
    axes[0].set_xlabel("time (ms)")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower left", fontsize=8)
    window = (t > 0.70e-3) & (t < 0.72e-3)
    axes[1].plot(t[window] * 1e6, data["v(outp)"][window], lw=0.8, label="OUTP")
    axes[1].plot(t[window] * 1e6, data["v(outn)"][window], lw=0.8, label="OUTN")
    axes[1].set_xlabel("time (us)")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="center right", fontsize=8)
    return fig, axes


def main(argv):
    kinds = {"cal": cal, "tone": tone}
    if len(argv) < 4 or argv[1] not in kinds:
        print(__doc__)
        return 2
    fig, axes = kinds[argv[1]](measure.read_wrdata(argv[2]))
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.suptitle(argv[4] if len(argv) > 4 else f"achene {argv[1]} bench (schematic, tt)", fontsize=10)
    fig.tight_layout()
    fig.savefig(argv[3], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
