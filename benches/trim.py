"""trim bench (a signoff command bench): benches/trim.sp, the short bench of the 20 mismatch seeds
(int1 with its trim DAC, signcmp, calctl, bias, shifters and the two real bridge halves, no top cell),
from EN low through START and CAL into RUN, run in two passes (benches/settled.py): its operating
point with EN low solved without device bypass, then its transient with bypass from a nodeset of it,
checked against it at its first point. The deck stays a plain ngspice deck that runs by hand as well;
benches/trim_post.py makes the figures from its record.

Prints offset_mv, offset_raw_mv, offset_bridge_mv, t_cal_us and trim_code (trim_post.py says how each
is taken; Rfb, C1 and ILSB come from the deck's .param lines).
"""
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import measure  # noqa: E402
import settled  # noqa: E402
import trim_post  # noqa: E402

if __name__ == "__main__":
    vdd = float(os.environ.get("SIGNOFF_VDD", "5"))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    try:
        params = measure.deck_params(trim_post.DECK, ["rfb", "c1", "ilsb"])
    except measure.MeasureError as error:
        print(f"Error: trim: {error}")
        sys.exit(1)
    sys.exit(settled.run_bench("trim.sp", "calctl_cosim.vvp", "trim.dat",
                               lambda data: trim_post.figures(data, vdd, dvdd, params)))
