"""Tests of the layout's own files: the planted layout fault still applies to the script, and the PNG renderer.

The renderer needs KLayout's Python module, which the machine's $PYTHON_EXE has (the project's venv
does not): it runs there as a subprocess, and the tests fail if no such Python exists."""
import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/int1_swapped_units.patch"


def klayout_python():
    for exe in (os.environ.get("PYTHON_EXE"), sys.executable, "/opt/eda/bin/python3"):
        if exe and shutil.which(exe) and subprocess.run([exe, "-c", "import klayout.lay"], capture_output=True).returncode == 0:
            return exe
    pytest.fail("no Python with KLayout's module (klayout.lay) on this machine: set PYTHON_EXE")


def test_fault_patch_says_what_it_is_and_applies_to_a_copy(tmp_path):
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout/int1.tcl", tmp_path / "layout/int1.tcl")
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(PATCH)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    patched = (tmp_path / "layout/int1.tcl").read_text()
    assert "R1b {SB R1m1}" in patched and "R2b {SA R2m1}" in patched
    assert patched != (ROOT / "layout/int1.tcl").read_text()


MAKE_GDS = """
import sys, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("blk")
if sys.argv[2] == "box":
    top.shapes(ly.layer(68, 20)).insert(db.Box(0, 0, 40000, 10000))   # 40 x 10 um of metal1
ly.write(sys.argv[1])
"""


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def run_png(exe, *args):
    return subprocess.run([exe, str(ROOT / "scripts/layout_png.py"), *map(str, args)], capture_output=True, text=True)


def test_png_of_a_cell_has_the_cells_aspect(tmp_path):
    exe = klayout_python()
    gds = tmp_path / "blk.gds"
    subprocess.run([exe, "-c", MAKE_GDS, str(gds), "box"], check=True)
    done = run_png(exe, gds, tmp_path / "blk.png", "--width", 200)
    assert done.returncode == 0, done.stderr
    width, height = png_size(tmp_path / "blk.png")
    # 40 x 10 um with 1 % margins each way: 4 to 1
    assert width == 200 and 48 <= height <= 52


def test_png_fails_on_a_missing_file_or_an_empty_cell(tmp_path):
    exe = klayout_python()
    assert run_png(exe, tmp_path / "none.gds", tmp_path / "x.png").returncode != 0
    gds = tmp_path / "empty.gds"
    subprocess.run([exe, "-c", MAKE_GDS, str(gds), "empty"], check=True)
    done = run_png(exe, gds, tmp_path / "y.png")
    assert done.returncode != 0 and "empty" in done.stderr
    assert not (tmp_path / "y.png").exists()
