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
import settled  # noqa: E402

if __name__ == "__main__":
    vdd = float(os.environ.get("SIGNOFF_VDD", "5"))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    # The operating point at the header's KLU pivrel (1e-2): at the deck's 1e-3 the EN-low point of
    # the driver with the bandgap failed at tt (gmin and source stepping, then too many analog and
    # event-driven alternations; design notes, Session 5); the transient keeps the deck's 1e-3, and
    # settled's start check holds its first point to this operating point.
    sys.exit(settled.run_bench("cal.sp", "calctl_cosim.vvp", "cal.dat",
                               lambda data: cal_post.figures(data, vdd, dvdd),
                               op_options=".option pivrel=1e-2"))
