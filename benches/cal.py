"""cal bench (a signoff command bench): benches/cal.sp, the whole driver from EN low through START,
CAL and unmute with its inputs at VCM and the real calctl in d_cosim, run in two passes
(benches/settled.py): its operating point with EN low solved without device bypass, then its
transient with bypass from that point. The deck stays a plain ngspice deck that runs by hand as well;
benches/cal_post.py makes the figures from its record.

Prints offset_mv, offset_window_mv, offset_raw_mv, t_cal_us, pop_mv, vcm_err_mv, iq_ma and trim_code
(cal_post.py says how each is taken).
"""
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import cal_post  # noqa: E402
import measure  # noqa: E402
import settled  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "5"))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    if not (settled.ROOT / "build/rtl/calctl_cosim.vvp").is_file():
        raise settled.SettledError("build/rtl/calctl_cosim.vvp is not built (make rtl)")
    deck = settled.expand((HERE / "cal.sp").read_text(), header, cells)
    op = settled.operating_point(deck, folder, "cal_op")
    settled.transient(deck, folder, settled.nodesets(op), "cal")
    data = measure.read_wrdata(folder / "cal.dat")
    settled.check_start(op, data)
    for name, value in cal_post.figures(data, vdd, dvdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (settled.SettledError, measure.MeasureError, KeyError) as error:
        print(f"Error: cal: {error}")
        sys.exit(1)
