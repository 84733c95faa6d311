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


def write_bgr_records(folder, temp, vbg, t, vd, va):
    folder.mkdir()
    rows = "\n".join(f"{a:.9e} {b:.9e}" for a, b in zip(temp, vbg))
    (folder / "bgr_temp.dat").write_text(" temp-sweep v(vbgd)\n" + rows + "\n")
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(t, vd, va, 5 * t / 10e-6))
    (folder / "bgr_start.dat").write_text(" time v(vbgd) v(vbga) v(vdda)\n" + rows + "\n")


def test_bgr_worst_is_the_distance_from_27c(tmp_path):
    # a bow 5 mV below the 27 C point at -40 C on 1.25 V: 0.4 %; at 125 C 3 mV: 0.24 %
    temp = np.arange(-40.0, 126.0, 1.0)
    bow = np.where(temp < 27, -5e-3 * ((27 - temp) / 67) ** 2, -3e-3 * ((temp - 27) / 98) ** 2)
    t = np.arange(0, 40e-6, 50e-9)
    vd = 1.25 * (1 - np.exp(-t / 1e-6))
    write_bgr_records(tmp_path / "run", temp, 1.25 + bow, t, vd, vd)
    out = tmp_path / "bgr.png"
    worst = plots.bgr(str(out), [f"tt={tmp_path / 'run'}"])
    assert worst["tt"] == pytest.approx(0.4, rel=1e-6)
    assert out.stat().st_size > 1000
    pct = plots.bgr_temp_pct(temp, 1.25 + bow)
    assert pct[0] == pytest.approx(-0.4, rel=1e-6)
    assert pct[-1] == pytest.approx(-0.24, rel=1e-6)


def test_bgr_needs_a_27c_point_and_its_records(tmp_path):
    temp = np.arange(-40.0, 126.0, 2.0)  # -40, -38, ... never 27
    with pytest.raises(measure.MeasureError):
        plots.bgr_temp_pct(temp, np.full(len(temp), 1.25))
    (tmp_path / "empty").mkdir()
    with pytest.raises(measure.MeasureError):
        plots.bgr(str(tmp_path / "x.png"), [f"tt={tmp_path / 'empty'}"])
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "bgr_temp.dat").write_text(" temp-sweep v(vbgd)\n-40 1.2\n27 x\n125 1.2\n")
    with pytest.raises(measure.MeasureError):
        plots.bgr(str(tmp_path / "y.png"), [f"tt={garbled}"])


def write_trimref_record(folder, temp, step):
    folder.mkdir()
    s27 = np.interp(27.0, temp, step)
    rows = "\n".join(f"{a:.9e} {b:.9e} {100 * (b / s27 - 1):.9e} 1.23" for a, b in zip(temp, step))
    (folder / "trimref_temp.dat").write_text(" temp_c step_mv step_pct vbg_v\n" + rows + "\n")


def test_trimref_worst_is_the_largest_distance(tmp_path):
    # a step 0.78 mV at 27 C, 0.6 % low at -40 C and 0.3 % low at 125 C: worst 0.6 %; the same bow
    # mirrored (0.3 % at -40 C, 0.6 % at 125 C) in a second run: worst 0.6 % again, not 0.3
    temp = np.arange(-40.0, 126.0, 5.0)
    bow = np.where(temp < 27, -6e-3 * ((27 - temp) / 67) ** 2, -3e-3 * ((temp - 27) / 98) ** 2)
    write_trimref_record(tmp_path / "a", temp, 0.78 * (1 + bow))
    bow2 = np.where(temp < 27, -3e-3 * ((27 - temp) / 67) ** 2, -6e-3 * ((temp - 27) / 98) ** 2)
    write_trimref_record(tmp_path / "b", temp, 0.78 * (1 + bow2))
    out = tmp_path / "trimref.png"
    worst = plots.trimref(str(out), [f"a={tmp_path / 'a'}", f"b={tmp_path / 'b'}"])
    assert worst["a"] == pytest.approx(0.6, rel=1e-3)
    assert worst["b"] == pytest.approx(0.6, rel=1e-3)
    assert out.stat().st_size > 1000


def test_trimref_needs_its_record_and_its_range(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(measure.MeasureError):
        plots.trimref(str(tmp_path / "x.png"), [f"tt={tmp_path / 'empty'}"])
    temp = np.arange(-40.0, 100.0, 5.0)  # stops at 95 C
    write_trimref_record(tmp_path / "short", temp, np.full(len(temp), 0.78))
    with pytest.raises(measure.MeasureError):
        plots.trimref(str(tmp_path / "x.png"), [f"tt={tmp_path / 'short'}"])
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "trimref_temp.dat").write_text(" temp_c step_mv step_pct vbg_v\n-40 0.78 0 1.2\n27 x 0 1.2\n125 0.78 0 1.2\n")
    with pytest.raises(measure.MeasureError):
        plots.trimref(str(tmp_path / "x.png"), [f"tt={garbled}"])


def write_pgood_records(folder, t, vok):
    folder.mkdir()
    vdd = np.minimum(5.0, np.maximum(0.0, (t - 10e-6) / 20e-6 * 5.0))
    cols = [t, vdd, 1.23 + 0 * t, vdd / 2 - 0.5 * np.exp(-t / 1e-3), 1.8 * (t > 50e-6), vok, 0 * t]
    rows = "\n".join(" ".join(f"{x:.9e}" for x in r) for r in zip(*cols))
    (folder / "pgood_a.dat").write_text(
        " time v(vdda) v(vbga) v(vcma) v(pokda) v(vokda) i(vipa)\n" + rows + "\n")
    tc = np.linspace(0, 2e-3, 400)
    vc = np.interp(tc, [0, 0.6e-3, 0.7e-3, 1.2e-3, 1.7e-3], [0, 5, 5, 3.7, 5])
    rows = "\n".join(f"{a:.9e} {b:.9e} {5.0 * (b > 4.2):.9e} {1.8 * (b > 4.2):.9e}" for a, b in zip(tc, vc))
    (folder / "pgood_c.dat").write_text(" time v(vddc) v(xpc.u) v(pokdc)\n" + rows + "\n")


def test_pgood_vok_time_from_vdd(tmp_path):
    # VOK rises linearly from 0 at 2.00 ms to 1.8 V at 2.01 ms: half at 2.005 ms, VDD arrived at 0.03 ms
    t = np.linspace(0, 3e-3, 30001)
    vok = np.clip((t - 2.0e-3) / 10e-6, 0, 1) * 1.8
    write_pgood_records(tmp_path / "run", t, vok)
    out = tmp_path / "pgood.png"
    settle = plots.pgood(str(out), [f"tt={tmp_path / 'run'}"])
    assert settle["tt"] == pytest.approx(1.975, abs=1e-4)
    assert out.stat().st_size > 1000


def test_pgood_needs_vok_and_its_records(tmp_path):
    t = np.linspace(0, 3e-3, 3001)
    write_pgood_records(tmp_path / "never", t, 0 * t)
    with pytest.raises(measure.MeasureError):
        plots.pgood(str(tmp_path / "x.png"), [f"tt={tmp_path / 'never'}"])
    write_pgood_records(tmp_path / "always", t, 1.8 + 0 * t)
    with pytest.raises(measure.MeasureError):
        plots.pgood(str(tmp_path / "x.png"), [f"tt={tmp_path / 'always'}"])
    (tmp_path / "empty").mkdir()
    with pytest.raises(measure.MeasureError):
        plots.pgood(str(tmp_path / "x.png"), [f"tt={tmp_path / 'empty'}"])
