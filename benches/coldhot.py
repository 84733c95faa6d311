"""coldhot bench (a command bench of signoff/coldhot.toml, outside CI: `make coldhot`): DR8 and R2-4's
cold-to-hot run. On the mismatch seed that signoff gives, at the corner's process and supply:

1. cal at 27 C: benches/cal.sp in its two passes (as benches/cal.py runs it), its figures by
   benches/cal_post.py: the final trim code, the raw offset (code 128) and the calibrated offset;
2. hold at 27 C and at 85 C: benches/hold.sp, the whole driver from RUN with benches/run_hold.v
   holding that code (built in the run folder with iverilog -Prun_hold.CODE=N), in two passes at
   XSPICE's trtol 1 (architecture, "Numerics": on the nominal die at tt, held at code 128, the
   two-period loop means after 37 us moved by up to 0.47 mV at CI's trtol 7, with the idle limit
   cycle's +-16 mV period means, and stayed within 0.05 mV at trtol 1; the two half windows differed
   by 0.036 and 0.002 mV; scratch runs of this deck); the offset as cal's (measure.loop_mean over
   whole carrier periods, tau1 from cal_post).

The temperatures are the bench's: each deck's header gets `.temp 27` or `.temp 85` in place of the
corner's. Prints trim_code, raw_mv, cal_offset_mv (cal's figures at 27 C), offset_cold_mv and
offset_hot_mv (the held runs, |loop mean|), drift_mv (hot minus cold, signed: the offset that the
temperature adds with the trim held) and settle_cold_mv, settle_hot_mv (the difference of the loop
means of the two halves of each held window: a run that is still settling shows it). A held window
whose halves differ by more than SETTLE_MV fails the bench, as does a bridge that does not switch.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import cal_post  # noqa: E402
import measure  # noqa: E402
import settled  # noqa: E402

ROOT = settled.ROOT
COLD_C, HOT_C = 27, 85
# the held window: whole carrier periods from the first CLK edge 60 us after RUN to the record's end
SETTLE_AFTER_RUN = 60e-6
MIN_PERIODS = 8
# the two halves' loop means may differ by this much (the trim's share at 85 C is tenths of a mV)
SETTLE_MV = 0.1
HOLD_VVP = "$ROOT/build/rtl/run_hold.vvp"


class BenchError(Exception):
    pass


def at_temperature(header, temp):
    """The header with its one .temp card set to temp (C)."""
    text, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp}", header)
    if count != 1:
        raise BenchError(f"the header has {count} .temp cards, not one")
    return text


def at_trtol1(header):
    """The header with XSPICE's trtol at 1."""
    text, count = re.subn(r"\bxtrtol=\d+", "xtrtol=1", header)
    if count != 1:
        raise BenchError(f"the header sets xtrtol {count} times, not once")
    return text


def held_deck(deck_text, vvp):
    """The expanded hold deck with its logic model pointed at the bench's own run_hold build."""
    expanded = HOLD_VVP.replace("$ROOT", str(ROOT))
    if deck_text.count(expanded) != 1:
        raise BenchError(f"the hold deck's logic model does not name {HOLD_VVP} once")
    return deck_text.replace(expanded, str(vvp))


def held_figures(data, vdd, dvdd, code):
    """The offset that the loop holds in the held run (signed, V), and the difference of the loop means
    of its window's two halves (V). The record's trim bits must show the held code."""
    t = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    o1 = data["v(xdut.o1p)"] - data["v(xdut.o1n)"]
    t_en = measure.first_edge(t, data["v(en)"], dvdd / 2)
    t_run = measure.first_edge(t, data["v(xdut.run5)"], vdd / 2, after=t_en)
    t0 = measure.first_edge(t, data["v(clk)"], dvdd / 2, after=t_run + SETTLE_AFTER_RUN)
    count = int((t[-1] - t0) / cal_post.PERIOD)
    if count < MIN_PERIODS:
        raise measure.MeasureError(f"only {count} whole carrier periods in the held window")
    for name in ("v(outp)", "v(outn)"):
        crossings = cal_post.switching(t, data[name], vdd / 2, t0, t[-1])
        if crossings < 1.5 * (t[-1] - t0) / cal_post.PERIOD:
            raise measure.MeasureError(f"{name[2:-1].upper()} crossed VDD/2 {crossings} times in the held "
                                       "window: the bridge does not switch")
    held = sum((1 << k) for k in range(8) if data[f"v(xdut.t{k}5)"][-1] > vdd / 2)
    if held != code:
        raise measure.MeasureError(f"the trim bits show code {held}, not the held {code}")
    whole = measure.loop_mean(t, diff, o1, t0, cal_post.PERIOD, count - 1, cal_post.TAU1)
    half = count // 2
    first = measure.loop_mean(t, diff, o1, t0, cal_post.PERIOD, half - 1, cal_post.TAU1)
    second = measure.loop_mean(t, diff, o1, t0 + half * cal_post.PERIOD, cal_post.PERIOD,
                               count - half - 1, cal_post.TAU1)
    return whole, second - first


def build_hold(folder, code):
    if not 0 <= code <= 255:
        raise BenchError(f"trim code {code} is outside 0..255")
    vvp = Path(folder) / f"run_hold_{code}.vvp"
    done = subprocess.run(["iverilog", "-g2012", f"-Prun_hold.CODE={code}", "-o", str(vvp),
                           str(ROOT / "benches" / "run_hold.v")], capture_output=True, text=True)
    if done.returncode or not vvp.is_file():
        raise BenchError(f"iverilog could not build run_hold with CODE={code}: {done.stderr.strip()}")
    return vvp


def two_passes(deck, folder, name, record, op_options):
    op = settled.operating_point(deck, folder, f"{name}_op", op_options)
    settled.transient(deck, folder, settled.nodesets(op, deck), name)
    data = measure.read_wrdata(Path(folder) / record)
    settled.check_start(op, data)
    return data


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "5"))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = os.environ["SIGNOFF_NETLIST"]
        if not (ROOT / "build/rtl/calctl_cosim.vvp").is_file():
            raise BenchError("build/rtl/calctl_cosim.vvp is not built (make rtl)")
        # 1. calibration at 27 C (cal.py's passes: the operating point at KLU's pivrel 1e-2)
        cal_deck = settled.expand((HERE / "cal.sp").read_text(), at_temperature(header, COLD_C), cells)
        data = two_passes(cal_deck, folder, "cal", "cal.dat", ".option pivrel=1e-2")
        cal = cal_post.figures(data, vdd, dvdd)
        if "trim_code" not in cal:
            raise BenchError("the cal record holds no trim bits")
        code = int(cal["trim_code"])
        out = {"trim_code": code, "raw_mv": cal["offset_raw_mv"], "cal_offset_mv": cal["offset_mv"]}
        # 2. the code held, at 27 C and at 85 C
        vvp = build_hold(folder, code)
        held = {}
        for label, temp in (("cold", COLD_C), ("hot", HOT_C)):
            deck = held_deck(settled.expand((HERE / "hold.sp").read_text(),
                                            at_trtol1(at_temperature(header, temp)), cells), vvp)
            data = two_passes(deck, folder, f"hold_{label}", "hold.dat", ".option pivrel=1e-2")
            (folder / "hold.dat").rename(folder / f"hold_{label}.dat")
            held[label], settle = held_figures(data, vdd, dvdd, code)
            out[f"offset_{label}_mv"] = abs(held[label]) * 1e3
            out[f"settle_{label}_mv"] = abs(settle) * 1e3
            if abs(settle) * 1e3 > SETTLE_MV:
                raise BenchError(f"the {label} held run is still settling: its window's halves differ by "
                                 f"{settle * 1e3:.3f} mV")
        out["drift_mv"] = (held["hot"] - held["cold"]) * 1e3
    except (BenchError, settled.SettledError, measure.MeasureError, KeyError) as error:
        print(f"Error: coldhot: {error}")
        return 1
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
