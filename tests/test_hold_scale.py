# =============================================================================
# test_hold_scale.py  Tests of the code hold against the corner
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import bench_io  # noqa: E402

LIB = "/kit/models"


def header(tmp_path, res, mismatch=""):
    path = tmp_path / "header.spice"
    path.write_text(f"* corner\n.lib {LIB}/cornerMOSlv.lib mos_ff{mismatch}\n"
                    f".lib {LIB}/cornerRES.lib res_{res}{mismatch}\n")
    return str(path)


@pytest.mark.parametrize("process, res, scale", [
    ("ss", "wcs", 1.0), ("tt", "typ", 0.87), ("ff", "bcs", 0.76),
    ("ff", "wcs", 1.0), ("ss", "bcs", 1.0), ("tt", "bcs", 0.87), ("sf", "typ", 1.0),
])
def test_longer_of_process_and_passives(tmp_path, monkeypatch, process, res, scale):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_HEADER", header(tmp_path, res))
    assert bench_io.hold_scale() == scale


@pytest.mark.parametrize("process, res, scale", [("tt", "typ", 0.87), ("ff", "bcs", 0.76), ("ss", "wcs", 1.0)])
def test_mismatch_samples_keep_their_corner(tmp_path, monkeypatch, process, res, scale):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_HEADER", header(tmp_path, res, "_mismatch"))
    assert bench_io.hold_scale() == scale


def test_unknown_passives_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", header(tmp_path, "odd"))
    with pytest.raises(SystemExit):
        bench_io.hold_scale()


def test_header_without_passives_fails(tmp_path, monkeypatch):
    path = tmp_path / "header.spice"
    path.write_text("* corner\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    with pytest.raises(SystemExit):
        bench_io.hold_scale()


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    with pytest.raises(SystemExit):
        bench_io.hold_scale()
