"""Plots of the benches' records, for README and the datasheet. Usage:
    plots.py cal  CAL_DAT  OUT_PNG [TITLE]   EN, DONE, int1's ramps, carrier-period average of OUTP - OUTN
    plots.py tone TONE_DAT OUT_PNG [TITLE]   period average of OUTP - OUTN against 4 x the input, and the
                                            bridge outputs over 20 us of the tone
    plots.py loop OUT_PNG CORNER=RUN_DIR ...  int1 bench: return ratio of the differential and CM loops and
                                            the OTA's loaded gain, one curve a corner (int1_loop.dat and
                                            int1_cmloop.dat in each corner's run folder)
    plots.py trigen OUT_PNG LABEL=RUN_DIR ...  trigen bench: carrier-period mean of TRI - VH after EN (the
                                            bias-fed copy), one curve a run (trigen.dat in its folder)
    plots.py bgr OUT_PNG CORNER=RUN_DIR ...     bgr bench: VBG's distance from its 27 C value over -40..125 C
                                            and VBG's start from the zero-current state and from the 10 us
                                            ramp, one curve a corner (bgr_temp.dat, bgr_start.dat)
    plots.py trimref OUT_PNG CORNER=RUN_DIR ... trimref bench: the trim step at int1's output (ILSB x Rfb)
                                            against its 27 C value over -40..125 C, one curve a corner
                                            (trimref_temp.dat)
    plots.py pgood OUT_PNG CORNER=RUN_DIR ...   pgood bench: VCM's distance from VDD/2 while the precharge
                                            brings the 1 uF pin up (case A) and POK against VDD on the
                                            UVLO's down and up ramp (case C), one curve a corner
                                            (pgood_a.dat, pgood_c.dat)"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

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


def read_ac(path, names):
    """Columns of an ngspice wrdata file of an AC run (wr_singlescale, wr_vecnames), by name."""
    lines = Path(path).read_text(errors="replace").splitlines()
    header = [word.lower() for word in lines[0].split()] if lines else []
    if header[:1] != ["frequency"] or any(name not in header for name in names):
        raise measure.MeasureError(f"{path}: header {header} lacks frequency or one of {names}")
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    return {name: rows[:, header.index(name)] for name in ["frequency"] + names}


def loop(out_png, runs):
    fig, axes = plt.subplots(3, 1, figsize=(8, 8), sharex=True)
    for run in runs:
        corner, folder = run.split("=", 1)
        dm = read_ac(Path(folder) / "int1_loop.dat", ["tdb", "tph", "admdb"])
        cm = read_ac(Path(folder) / "int1_cmloop.dat", ["tcdb", "tcph"])
        line, = axes[0].semilogx(dm["frequency"], dm["tdb"], lw=0.9, label=f"{corner}: |T| differential")
        axes[0].semilogx(cm["frequency"], cm["tcdb"], lw=0.9, ls="--", color=line.get_color(),
                         label=f"{corner}: |T| CM")
        axes[1].semilogx(dm["frequency"], dm["tph"], lw=0.9, color=line.get_color())
        axes[1].semilogx(cm["frequency"], cm["tcph"], lw=0.9, ls="--", color=line.get_color())
        axes[2].semilogx(dm["frequency"], dm["admdb"], lw=0.9, color=line.get_color(), label=corner)
    axes[0].axhline(0, color="k", lw=0.5)
    axes[0].set_ylabel("return ratio (dB)")
    axes[0].set_ylim(-60, 60)
    axes[0].legend(fontsize=7, ncol=2)
    axes[1].axhline(-120, color="k", lw=0.5, ls=":")
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_ylim(-270, 180)
    axes[2].set_ylabel("OTA gain, loaded (dB)")
    axes[2].set_xlabel("frequency (Hz)")
    axes[2].legend(fontsize=7)
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.suptitle("int1's ota2s in int1's network, loaded by int2's R3/R4 (int1 bench, schematic)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)
    return 0


def trigen(out_png, runs, t_en=6e-6):
    fig, axes = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for run in runs:
        label, folder = run.split("=", 1)
        data = measure.read_wrdata(Path(folder) / "trigen.dat")
        grid, avg = measure.moving_period_mean(data["time"], data["d2"], 4e-6, 20e-9)
        keep = grid >= t_en + 4e-6
        for ax in axes:
            ax.plot((grid[keep] - t_en) * 1e6, avg[keep] * 1e3, lw=0.9, label=label)
    axes[0].set_ylabel("TRI - VH, period mean (mV)")
    axes[0].legend(fontsize=7)
    axes[1].axhspan(-5, 5, color="k", alpha=0.08)
    axes[1].set_ylim(-20, 20)
    axes[1].set_ylabel("zoom (mV); grey: +-5 mV")
    axes[1].set_xlabel("time after EN (us)")
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.suptitle("trigen from EN, fed by the bias cell: servo settling (trigen bench, schematic)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)
    return 0


def read_sweep(path, scale, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) whose scale is `scale`, by name."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such data file")
    lines = path.read_text(errors="replace").splitlines()
    header = [word.lower() for word in lines[0].split()] if lines else []
    if header[:1] != [scale] or any(name not in header for name in names):
        raise measure.MeasureError(f"{path}: header {header} lacks {scale} or one of {names}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or len(rows) < 3 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise measure.MeasureError(f"{path}: too few rows, ragged rows or non-finite values")
    return {name: rows[:, header.index(name)] for name in [scale] + names}


def bgr_temp_pct(temp, vbg):
    """VBG's distance from its 27 C value in % of it, at each temperature (27 C must be a point)."""
    at27 = np.flatnonzero(np.abs(temp - 27.0) < 1e-6)
    if len(at27) != 1:
        raise measure.MeasureError("the temperature sweep has no single 27 C point")
    v27 = vbg[at27[0]]
    if not v27 > 0:
        raise measure.MeasureError(f"VBG at 27 C is {v27} V")
    return 100 * (vbg - v27) / v27


def bgr(out_png, runs, t_show=20e-6):
    """Returns {corner: worst |distance| from the 27 C value in %}, the figure the bench prints."""
    worst = {}
    fig, axes = plt.subplots(2, 1, figsize=(8, 6.5))
    for run in runs:
        corner, folder = run.split("=", 1)
        sweep = read_sweep(Path(folder) / "bgr_temp.dat", "temp-sweep", ["v(vbgd)"])
        pct = bgr_temp_pct(sweep["temp-sweep"], sweep["v(vbgd)"])
        worst[corner] = float(np.max(np.abs(pct)))
        axes[0].plot(sweep["temp-sweep"], pct, lw=0.9, label=f"{corner} (worst {worst[corner]:.2f} %)")
        start = measure.read_wrdata(Path(folder) / "bgr_start.dat")
        keep = start["time"] <= t_show
        line, = axes[1].plot(start["time"][keep] * 1e6, start["v(vbgd)"][keep], lw=0.9,
                             label=f"{corner}: zero state")
        axes[1].plot(start["time"][keep] * 1e6, start["v(vbga)"][keep], lw=0.9, ls="--",
                     color=line.get_color(), label=f"{corner}: 10 us ramp")
    axes[0].axhspan(-1, 1, color="k", alpha=0.06)
    axes[0].set_ylim(-1.2, 0.4)
    axes[0].set_xlabel("temperature (C)")
    axes[0].set_ylabel("VBG - VBG(27 C) (%)")
    axes[0].legend(fontsize=7)
    axes[1].set_xlabel("time (us)")
    axes[1].set_ylabel("VBG (V)")
    axes[1].legend(fontsize=7, ncol=2)
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.suptitle("bgr: VBG over temperature at each corner's supply, and its start (bgr bench, schematic)",
                 fontsize=10)
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)
    return worst


def trimref(out_png, runs):
    """Returns {corner: worst |distance| of the step from its 27 C value in %}, the bench's figure."""
    worst = {}
    fig, ax = plt.subplots(1, 1, figsize=(8, 4))
    for run in runs:
        corner, folder = run.split("=", 1)
        sweep = read_sweep(Path(folder) / "trimref_temp.dat", "temp_c", ["step_mv", "step_pct"])
        temp, pct = sweep["temp_c"], sweep["step_pct"]
        if temp[0] != -40 or temp[-1] != 125:
            raise measure.MeasureError(f"{folder}: the sweep spans {temp[0]}..{temp[-1]} C, not -40..125 C")
        worst[corner] = float(np.max(np.abs(pct)))
        ax.plot(temp, pct, lw=1.0, marker=".", ms=3,
                label=f"{corner}: mean {np.mean(sweep['step_mv']):.4f} mV, worst {worst[corner]:.2f} %")
    ax.axhspan(-1.5, 1.5, color="k", alpha=0.06)
    ax.set_ylim(-1.8, 1.8)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("step - step(27 C) (%)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.suptitle("trim step at int1's output (ILSB x Rfb, DAC fed by trimref from the bandgap), at each\n"
                 "corner's process and supply; shaded: the +-1.5 % row (trimref bench, schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)
    return worst


def pgood_vok_ms(record, t_vdd=30e-6):
    """Milliseconds from VDD's arrival (t_vdd) to VOK's first rise through half its highest value at
    calctl's input (case A of the pgood bench: v(vokda))."""
    t, vok = record["time"], record["v(vokda)"]
    high = float(np.max(vok))
    if not high > 0.5:
        raise measure.MeasureError(f"VOK never rose (highest {high:.3g} V)")
    k = int(np.argmax(vok > high / 2))
    if k == 0:
        raise measure.MeasureError("VOK is high from the start")
    frac = (high / 2 - vok[k - 1]) / (vok[k] - vok[k - 1])
    return 1e3 * (t[k - 1] + frac * (t[k] - t[k - 1]) - t_vdd)


def pgood(out_png, runs):
    """Returns {corner: ms from VDD's arrival to VOK}, the bench's vcm_settle_ms from its records."""
    settle = {}
    fig, axes = plt.subplots(2, 1, figsize=(8, 6.5))
    for run in runs:
        corner, folder = run.split("=", 1)
        a = measure.read_wrdata(Path(folder) / "pgood_a.dat")
        c = measure.read_wrdata(Path(folder) / "pgood_c.dat")
        settle[corner] = pgood_vok_ms(a)
        keep = a["time"] < 3.0e-3
        err = 1e3 * (a["v(vcma)"] - a["v(vdda)"] / 2)
        line, = axes[0].plot(a["time"][keep] * 1e3, err[keep], lw=0.9,
                             label=f"{corner}: VOK {settle[corner]:.2f} ms after VDD")
        axes[0].axvline(settle[corner] + 0.03, color=line.get_color(), lw=0.6, ls=":")
        late = c["time"] > 0.65e-3
        pok = c["v(pokdc)"][late] / max(float(np.max(c["v(pokdc)"])), 1e-9)
        axes[1].plot(c["v(vddc)"][late], pok, lw=0.9, label=corner)
    axes[0].axhspan(-10, 10, color="k", alpha=0.06)
    axes[0].set_ylim(-60, 20)
    axes[0].set_xlabel("time (ms); VDD reaches its corner's value at 0.03 ms")
    axes[0].set_ylabel("VCM - VDD/2 (mV)")
    axes[0].legend(fontsize=7)
    axes[1].set_xlabel("VDD (V), ramped down to 3.7 V and up again at 3 V/ms")
    axes[1].set_ylabel("POK at calctl (normalised)")
    axes[1].legend(fontsize=7)
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.suptitle("pgood: the VCM pin's precharge on its 1 uF, shaded the 10 mV window; POK's UVLO\n"
                 "hysteresis (pgood bench, cases A and C, schematic)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)
    return settle


def main(argv):
    if len(argv) >= 4 and argv[1] == "loop":
        return loop(argv[2], argv[3:])
    if len(argv) >= 4 and argv[1] == "trigen":
        return trigen(argv[2], argv[3:])
    if len(argv) >= 4 and argv[1] == "bgr":
        for corner, pct in bgr(argv[2], argv[3:]).items():
            print(f"{corner}: worst {pct:.4f} %")
        return 0
    if len(argv) >= 4 and argv[1] == "trimref":
        for corner, pct in trimref(argv[2], argv[3:]).items():
            print(f"{corner}: worst {pct:.4f} %")
        return 0
    if len(argv) >= 4 and argv[1] == "pgood":
        for corner, ms in pgood(argv[2], argv[3:]).items():
            print(f"{corner}: VOK {ms:.4f} ms after VDD")
        return 0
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
