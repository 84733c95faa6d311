"""Short test of scripts/plots.py's trigen mode on a synthetic record."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import plots  # noqa: E402


def write_record(folder, t, d1, d2):
    folder.mkdir()
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, d1, d2))
    (folder / "trigen.dat").write_text("time d1 d2\n" + rows + "\n")


def test_trigen_plot_is_written(tmp_path):
    t = np.arange(0, 60e-6, 20e-9)
    tri = 1.0 * (2 * np.abs(((t - 1e-6) / 4e-6) % 1 - 0.5) - 0.5)
    d2 = tri + 0.3 * np.exp(-np.clip(t - 6e-6, 0, None) / 10e-6)
    write_record(tmp_path / "run", t, tri, d2)
    out = tmp_path / "trigen.png"
    assert plots.trigen(str(out), [f"tt={tmp_path / 'run'}"]) == 0
    assert out.stat().st_size > 1000


def test_trigen_plot_needs_its_record(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(measure.MeasureError):
        plots.trigen(str(tmp_path / "x.png"), [f"tt={tmp_path / 'empty'}"])
