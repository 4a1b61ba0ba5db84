# =============================================================================
# test_wide_space.py  Tests of the space check beside wide metal
# =============================================================================
# Small layouts drawn here, and the core drawn again with a planted slip.

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import wide_space  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def draw(path, metal5):
    """A layout with the given Metal5 boxes (um) and a small square on every other metal."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tansy_core")
    for gds in (8, 10, 30, 50):
        top.shapes(layout.layer(gds, 0)).insert(db.DBox(-10, -10, -9, -9))
    for box in metal5:
        top.shapes(layout.layer(67, 0)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def run(path, capsys):
    status = wide_space.main(["wide_space.py", path, "tansy_core"])
    return status, capsys.readouterr().out


def test_two_wide_plates_too_close(tmp_path, capsys):
    gds = draw(tmp_path / "a.gds", [(0, 0, 18.8, 18.8), (19.2, 0, 38.0, 18.8)])
    status, out = run(gds, capsys)
    assert status == 1
    assert "M5.f: 1" in out
    assert "at (19.00, 9.40)" in out


def test_two_wide_plates_at_the_space(tmp_path, capsys):
    gds = draw(tmp_path / "b.gds", [(0, 0, 18.8, 18.8), (19.4, 0, 38.2, 18.8)])
    status, out = run(gds, capsys)
    assert status == 0
    assert "M5.f: 0" in out


def test_narrow_line_beside_a_wide_plate(tmp_path, capsys):
    gds = draw(tmp_path / "c.gds", [(0, 0, 18.8, 18.8), (19.2, 0, 20.2, 18.8)])
    status, out = run(gds, capsys)
    assert status == 1
    assert "M5.f: 1" in out


def test_short_run_is_allowed(tmp_path, capsys):
    # the plates face each other over 9 um only
    gds = draw(tmp_path / "d.gds", [(0, 0, 18.8, 18.8), (19.2, 9.8, 38.0, 28.6)])
    status, out = run(gds, capsys)
    assert status == 0


def test_two_narrow_lines_are_not_this_rule(tmp_path, capsys):
    # 9 um wide, 0.4 um apart: only the space of M5.b and M5.e applies
    gds = draw(tmp_path / "e.gds", [(0, 0, 9, 18.8), (9.4, 0, 18.4, 18.8)])
    status, out = run(gds, capsys)
    assert status == 0


def test_missing_metal_cannot_run(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("tansy_core")
    layout.write(str(tmp_path / "f.gds"))
    status, out = run(str(tmp_path / "f.gds"), capsys)
    assert status == 2
    assert "cannot run" in out


def test_missing_file_cannot_run(tmp_path, capsys):
    status, out = run(str(tmp_path / "none.gds"), capsys)
    assert status == 2


def test_planted_close_plates_are_reported(tmp_path):
    """The core drawn from a copy of layout/ with the planted slip applied."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i",
                    str(ROOT / "tests" / "faults" / "cap_plates_close.patch")], check=True)
    gds = tmp_path / "core.gds"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                    "layout/tansy_core.tcl"], cwd=tmp_path, check=True,
                   env={**os.environ, "TANSY_GDS": str(gds)},
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=300)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "wide_space.py"), str(gds),
                             "tansy_core"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "M5.f: 1" in result.stdout
