# =============================================================================
# test_merge.py  Tests of the finger merge of the extracted core
# =============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402


def merged(name):
    with open(CASES / name) as handle:
        return merge.merge(handle.read().splitlines())


def devices(lines):
    """Merged MOS lines as (drain, gate, source, values) by width."""
    found = {}
    for line in lines:
        match = merge.MOS.match(line)
        if match:
            _, drain, gate, source, _, _, rest = match.groups()
            values = dict(item.split("=", 1) for item in rest.split())
            found.setdefault(values["w"], []).append((drain, gate, source, values))
    return found


def value(text):
    return merge.number(text)


def test_equal_fingers_merge_and_areas_follow_the_net():
    drain, gate, source, values = devices(merged("fingers.spice"))["0.9u"][0]
    assert (drain, gate, source) == ("out", "vbp", "vdd")
    assert values["ng"] == "3"
    out_area = {"out": values["ad"], "vdd": values["as"]}[drain]
    assert value(out_area) == pytest.approx(0.10e-12 + 0.10e-12 + 0.05e-12)
    assert value(values["as"]) == pytest.approx(0.20e-12 + 0.20e-12 + 0.30e-12)
    assert value(values["pd"]) == pytest.approx(1.0e-6 + 1.0e-6 + 0.5e-6)
    assert value(values["ps"]) == pytest.approx(2.0e-6 + 2.0e-6 + 3.0e-6)


def test_flipped_finger_first_keeps_areas_by_net():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    flipped = [lines[0], lines[1], lines[2], lines[5], lines[3], lines[4]] + lines[6:]
    drain, _, source, values = devices(merge.merge(flipped))["0.9u"][0]
    assert (drain, source) == ("vdd", "out")
    assert value(values["as"]) == pytest.approx(0.25e-12)
    assert value(values["ad"]) == pytest.approx(0.70e-12)


def test_finger_of_another_width_stays_apart():
    widths = devices(merged("fingers.spice"))
    assert set(widths) == {"0.9u", "0.4u", "0.15u"}
    assert widths["0.4u"][0][3]["ng"] == "1"


def test_dummy_dropped_and_wires_kept():
    lines = merged("fingers.spice")
    assert sum(1 for line in lines if merge.MOS.match(line)) == 3
    assert "C0 out vss 1.5f" in lines


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        merged("garbled.spice")


def test_no_device_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    sys.argv = ["merge.py", str(empty), str(tmp_path / "out.spice")]
    with pytest.raises(SystemExit):
        merge.main()
