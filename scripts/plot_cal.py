"""Plot of a cal bench run: the carrier-period average of OUTP - OUTN, EN and DONE, and int1's
differential output (its ramps in the SAR steps). Usage: plot_cal.py CAL_DAT OUT_PNG [TITLE]"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv):
    if len(argv) < 3:
        print("usage: plot_cal.py CAL_DAT OUT_PNG [TITLE]")
        return 2
    data = measure.read_wrdata(argv[1])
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
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.suptitle(argv[3] if len(argv) > 3 else "achene cal bench (schematic, tt)", fontsize=10)
    fig.tight_layout()
    fig.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
