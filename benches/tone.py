"""tone bench (a signoff command bench): benches/tone.sp, the whole driver from RUN through a small
input step into 1 kHz at 0.5 W, run in two passes (benches/settled.py): its operating point with EN
low solved without device bypass, then its transient with bypass from that point, which takes about
0.7 of the CPU of one bypass-free run (design notes, "Session 3: run time"). The deck stays a plain
ngspice deck that runs by hand as well; benches/tone_post.py makes the figures from its record.

Prints gain, eff_pct, pout_w and overshoot_pct (tone_post.py says how each is taken).
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import measure  # noqa: E402
import settled  # noqa: E402
import tone_post  # noqa: E402

if __name__ == "__main__":
    try:
        times = tone_post.timing()
    except measure.MeasureError as error:
        print(f"Error: tone: {error}")
        sys.exit(1)
    sys.exit(settled.run_bench("tone.sp", "run_hold.vvp", "tone.dat", lambda data: tone_post.figures(data, times)))
