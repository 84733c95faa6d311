"""Short tests of scripts/crossings.py on a small configuration and logs with known lines."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27
[[spec]]
name = "gain_pm"
figure = "int1.pm_deg"
min = 60
unit = "deg"
[[spec]]
name = "loud"
figure = "tone.eff_pct"
min = 75
"""

PROJECT = """
include = "signoff/lim.toml"
[[spec]]
name = "span"
figure = "trimdac.dac_fs_ua"
min = 0.98
max = 1.1
unit = "uA"
[[spec]]
name = "span_seeds"
figure = "trimdac.dac_step_max_lsb"
max = 1.5
samples = 20
[[spec]]
name = "widths"
figure = "hbwidth.width_diff_ns"
max = 0.48
unit = "ns"
samples = 20
statistic = "3sigma"
[[spec]]
name = "levels"
figure = "lsup.levels_ok"
min = 1
[[spec]]
name = "hot_levels"
figure = "lsup.levels_ok"
min = 1
corners = ["tt"]
at = {vdd = 4.5, temp = 125}
[[spec]]
name = "duty_cm"
figure = "trigen.tri_cm_mv"
max = 50
unit = "mV"
at = {duty = [0.45, 0.55]}
"""

CROSSINGS = """
include = "signoff/proj.toml"
[[corner]]
name = "xing_cold"
process = "ss"
vdd = 5.5
temp = -40
res = "high"
cap = "high"
params = { dvdd = 1.62 }
[[corner]]
name = "xing_hot"
process = "ff"
vdd = 4.5
temp = 125
res = "low"
cap = "low"
"""

COLD = """int1 xing_cold: pm_deg=71.2
row gain_pm, met on the schematic: 71.2 deg (at least 60) at xing_cold
row span, missed on the schematic: 0.95 uA (at least 0.98, at most 1.1) at xing_cold
row levels, met on the schematic: 1 (at least 1) at xing_cold
row hot_levels, met on the schematic: 1 (at least 1) at xing_cold temp=125 vdd=4.5
row duty_cm, met on the schematic: 4.02 mV (at most 50) at xing_cold duty=0.45; 2 values from 2.01 to 4.02
Not a sign-off.
signoff sim exit status: 1
"""

HOT = """row gain_pm, not measured: 1 of 1 runs gave no value: at xing_hot, the measure fc found nothing; see build/x/run.log
row span, met on the schematic: 1.02 uA (at least 0.98, at most 1.1) at xing_hot
signoff sim exit status: 1
"""

SEEDS = """row widths, met on the schematic: 0.24 ns (at most 0.48) at {case}, 3sigma of 2 samples; 2 values from -0.2 to 0.24
signoff sim exit status: 0
"""


def project(tmp_path, cold=COLD, hot=HOT):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lim.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "proj.toml").write_text(PROJECT)
    (tmp_path / "signoff" / "crossings.toml").write_text(CROSSINGS)
    logs = tmp_path / "logs"
    logs.mkdir()
    (logs / "xing-cold.log").write_text(cold)
    (logs / "xing-hot.log").write_text(hot)
    for case in ("cold", "hot"):
        (logs / f"xing-{case}-hbwidth.log").write_text(SEEDS.format(case="xing_" + case))
    return tmp_path


def table_row(text, name):
    for line in text.splitlines():
        if line.startswith(f"| {name} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no table line for {name}")


def test_known_table(tmp_path):
    root = project(tmp_path)
    text, misses = crossings.build(root, "signoff/crossings.toml", "logs", ["cold", "hot"], "made",
                                   {"achene:spec:span"})
    assert table_row(text, "gain_pm") == ["gain_pm", "int1.pm_deg", ">= 60 deg", "71.2 deg",
                                          "**not measured**: 1 of 1 runs gave no value: at xing_hot, "
                                          "the measure fc found nothing"]
    assert table_row(text, "span") == ["span", "trimdac.dac_fs_ua", "0.98 to 1.1 uA",
                                       "**0.95 uA missed**", "1.02 uA"]
    # the mismatch row of a bench run without seeds is not run, not a failure; the seeded one is read
    assert table_row(text, "span_seeds")[3].startswith("not run")
    assert table_row(text, "widths")[3] == "0.24 ns (3sigma of 2 samples; 2 values from -0.2 to 0.24)"
    # a row with settings of its own shows them: it ran at the case's corner with them
    assert table_row(text, "hot_levels")[3] == "1 (at temp=125 vdd=4.5)"
    assert table_row(text, "duty_cm")[3] == "4.02 mV (at duty=0.45; 2 values from 2.01 to 4.02)"
    # a row of a block bench with no line in a log is a failure of that run
    assert table_row(text, "levels")[3:] == ["1", "**no line for this row in the hot log**"]
    # whole-driver rows are not in the table
    assert "| loud |" not in text
    assert "| cold | ss, VDD 5.5 V, -40 C, res/cap high, DVDD 1.62 V |" in text
    assert "| hot | ff, VDD 4.5 V, 125 C, res/cap low |" in text
    assert [(row["name"], case, status) for row, case, status, _ in misses] == [
        ("gain_pm", "hot", "failed"), ("span", "cold", "missed"), ("levels", "hot", "failed"),
        ("hot_levels", "hot", "failed"), ("duty_cm", "hot", "failed")]
    assert "- span at cold: 0.95 uA missed (missed); listed in signoff/pending (achene:spec:span)" in text
    assert "- gain_pm at hot:" in text and "not in signoff/pending" in text
    assert "- cold: block benches 1, hbwidth 0" in text


def test_a_met_value_is_never_written_as_missed(tmp_path):
    # the same figures with the verdicts swapped swap the cells: the verdict is signoff's, not ours
    swapped = COLD.replace("gain_pm, met", "gain_pm, missed").replace("span, missed", "span, met")
    root = project(tmp_path, cold=swapped)
    text, misses = crossings.build(root, "signoff/crossings.toml", "logs", ["cold", "hot"], "made")
    assert table_row(text, "gain_pm")[3] == "**71.2 deg missed**"
    assert table_row(text, "span")[3] == "0.95 uA"
    assert ("gain_pm", "cold") in [(row["name"], case) for row, case, _, _ in misses]


def test_row_line_without_a_netlist_name_reads(tmp_path):
    # a command bench on a netlist of its own (int1's cut extraction): "met: VALUE", read the same
    root = project(tmp_path, cold=COLD.replace("gain_pm, met on the schematic: 71.2", "gain_pm, met: 71.2"))
    text, _ = crossings.build(root, "signoff/crossings.toml", "logs", ["cold", "hot"], "made")
    assert table_row(text, "gain_pm")[3] == "71.2 deg"


def test_garbled_row_line_fails(tmp_path):
    root = project(tmp_path, cold=COLD.replace("met on the schematic: 71.2 deg", "met on the schematic 71.2 deg"))
    with pytest.raises(crossings.CrossingsError, match="can't be read"):
        crossings.build(root, "signoff/crossings.toml", "logs", ["cold", "hot"], "made")


def test_a_line_of_another_case_fails(tmp_path):
    root = project(tmp_path, cold=COLD.replace("(at least 60) at xing_cold", "(at least 60) at xing_hot"))
    with pytest.raises(crossings.CrossingsError, match="not for xing_cold"):
        crossings.build(root, "signoff/crossings.toml", "logs", ["cold", "hot"], "made")


def test_table_needs_the_stamp_of_the_runs(tmp_path, monkeypatch):
    root = project(tmp_path)
    (root / "signoff" / "pending").write_text("# open items\nachene:spec:span  reason\n")
    monkeypatch.chdir(root)
    args = ["crossings.py", "table", "signoff/crossings.toml", "logs", "stamp.txt", "out.md", "cold", "hot"]
    assert crossings.main(args) == 1
    assert not (root / "out.md").exists()
    (root / "stamp.txt").write_text("2026-01-02, commit abc1234\n")
    assert crossings.main(args) == 0
    text = (root / "out.md").read_text()
    assert "(2026-01-02, commit abc1234)" in text
    assert "listed in signoff/pending (achene:spec:span)" in text


def test_value_that_is_not_a_number_fails(tmp_path):
    root = project(tmp_path, cold=COLD.replace("71.2 deg (at", "7l.2 deg (at"))
    with pytest.raises(crossings.CrossingsError, match="not a number"):
        crossings.build(root, "signoff/crossings.toml", "logs", ["cold", "hot"], "made")


def test_unfinished_or_missing_log_fails(tmp_path):
    root = project(tmp_path, hot=HOT.replace("signoff sim exit status: 1\n", ""))
    with pytest.raises(crossings.CrossingsError, match="exit status"):
        crossings.build(root, "signoff/crossings.toml", "logs", ["cold", "hot"], "made")
    (root / "logs" / "xing-hot.log").unlink()
    with pytest.raises(crossings.CrossingsError, match="no such log"):
        crossings.build(root, "signoff/crossings.toml", "logs", ["cold", "hot"], "made")


def test_unknown_case_and_missing_include_fail(tmp_path):
    root = project(tmp_path)
    with pytest.raises(crossings.CrossingsError, match="no corner xing_warm"):
        crossings.build(root, "signoff/crossings.toml", "logs", ["warm"], "made")
    (root / "signoff" / "lim.toml").unlink()
    with pytest.raises(crossings.CrossingsError, match="no such configuration"):
        crossings.build(root, "signoff/crossings.toml", "logs", ["cold"], "made")


def test_the_project_configuration_reads(tmp_path):
    # the committed crossings configuration: every crossing corner is there, and rows of block benches
    root = Path(__file__).resolve().parents[1]
    rows, corners = crossings.load_config("signoff/crossings.toml", root)
    names = {corner["name"] for corner in corners}
    assert {"tt", "ss_cold", "ss_hot", "ff_cold"} <= names
    assert {"xing_ss_cold_hv", "xing_ff_hot_lv", "xing_ff_cold_rchigh", "xing_ss_cold_rclow",
            "xing_ss_hot_rclow"} <= names
    assert "bias_supply" in {row["name"] for row in crossings.block_rows(rows)}
