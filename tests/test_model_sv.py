"""The model's calibration path in Icarus (tests/cases/model_cal_tb.sv): int1 in CAL released from
reset with trim codes 128, 130 and 126 and no offset; the ramp over 24 us must be the trim DAC's
current (HALF on: code - 128 - 1/2 LSB) x 24 us / C, and signcmp must show its sign. A missing
Icarus fails."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ILSB, C, T = 1e-6 / 256, 40e-12, 24e-6


def run_tb(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    out = tmp_path / "cal.vvp"
    files = [ROOT / "model" / f for f in ("trimdac.sv", "signcmp.sv", "int1.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(out)] + [str(f) for f in files] +
                   [str(ROOT / "tests" / "cases" / "model_cal_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, check=True)
    rows = re.findall(r"code=(\d+) idac_A=(\S+) reset_out_V=(\S+) ramp_V=(\S+) sign=(\S)", done.stdout)
    assert len(rows) == 3, done.stdout
    return {int(c): (float(i), float(r0), float(r), s) for c, i, r0, r, s in rows}


def test_ramps_and_signs(tmp_path):
    rows = run_tb(tmp_path)
    for code, (idac, _, ramp, sign) in rows.items():
        expect_i = (code - 128 - 0.5) * ILSB
        assert idac == pytest.approx(expect_i, rel=1e-9)
        assert ramp == pytest.approx(expect_i * T / C, rel=0.01)
        assert sign == ("1" if ramp > 0 else "0")
    # a factor of 2 in the step: code 130's ramp is 1.5 LSB's, code 126's 2.5 LSB's of the other sign
    assert rows[126][2] / rows[130][2] == pytest.approx(-2.5 / 1.5, rel=0.01)
