"""Short tests of the datasheet's figure tables (scripts/datasheet.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

MAX = {"name": "offset", "figure": "cal.offset_mv", "max": 2, "unit": "mV", "about": "offset; more"}
MIN = {"name": "psrr", "figure": "psrr.psrr_db", "min": 50, "unit": "dB", "about": "psrr"}
BOTH = {"name": "gain", "figure": "tone.gain", "min": 3.88, "max": 4.12, "about": "gain"}


def test_worst_picks_toward_failing_in_both_orders():
    a, b = ("tt", 0.5), ("ff_cold", 1.5)
    assert datasheet.worst(MAX, [a, b]) == b and datasheet.worst(MAX, [b, a]) == b
    assert datasheet.worst(MIN, [a, b]) == a and datasheet.worst(MIN, [b, a]) == a
    low, high = ("tt", 3.90), ("ss_hot", 4.11)   # 0.02 from the min, 0.01 from the max
    assert datasheet.worst(BOTH, [low, high]) == high and datasheet.worst(BOTH, [high, low]) == high


def test_margin_and_limit_text():
    assert datasheet.margin(MAX, 0.5) == pytest.approx(1.5)
    assert datasheet.margin(MIN, 54.0) == pytest.approx(4.0)
    assert datasheet.margin(MIN, 48.0) == pytest.approx(-2.0)     # a miss is negative
    assert datasheet.margin(BOTH, 3.9) == pytest.approx(0.02)
    assert datasheet.limit_text(MAX) == "<= 2 mV" and datasheet.limit_text(BOTH) == "3.88-4.12"


def test_sources():
    assert datasheet.source({"figure": "model.thdn_pct"}) == "model"
    assert datasheet.source({"figure": "psrr.model_error_db"}) == "model"
    assert datasheet.source({"figure": "psrr.psrr_db"}) == "schematic, int1 extracted"
    assert datasheet.source({"figure": "flow.setup_slack_ns"}) == "RTL"
    assert datasheet.source({"figure": "hbridge.ron_ohm"}) == "schematic"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_and_table(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\noffset,tt,0.05,mV,schematic\n"
                           "offset,ff_cold,0.55,mV,schematic\noffset,tt sample 3,1.2,mV,schematic\n")
    values = datasheet.read_values(path)
    text = datasheet.table([("offset", MAX), ("psrr", MIN)], values)
    lines = text.splitlines()
    assert lines[2].split(" | ")[2:7] == ["1.2", "", "", "0.55", "1.2 (tt sample 3)"]
    assert "0.8" in lines[2]                                  # margin 2 - 1.2
    assert "not measured" in lines[3]


def test_bad_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, "offset,tt,0.05\n"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, "row,where,value\noffset,tt,abc\n"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, "row,where,value\noffset,tt,nan\n"))


def test_fill_needs_its_markers():
    doc = "a\n<!-- figures:locked -->\nold\n<!-- /figures:locked -->\nb\n"
    out = datasheet.fill(doc, "locked", "new", "run X")
    assert "new" in out and "old" not in out and "run X" in out and out.startswith("a\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(doc, "project", "new", "run X")
