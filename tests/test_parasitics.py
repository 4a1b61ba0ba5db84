# =============================================================================
# test_parasitics.py  Tests of the extracted wire capacitance report
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "parasitics"
sys.path.insert(0, str(ROOT / "layout"))

import parasitics  # noqa: E402


def figures(name):
    with open(CASES / name) as handle:
        return parasitics.report(parasitics.wire_caps(handle.readlines()))


def test_known_totals_and_worst_coupling():
    result = figures("known.spice")
    total, (other, coupling) = result["ramp1"]
    assert total == pytest.approx(3.0e-15)
    assert (other, coupling) == ("phi1_n", pytest.approx(0.5e-15))


def test_worst_coupling_in_the_other_order():
    total, (other, coupling) = figures("known.spice")["ramp2"]
    assert total == pytest.approx(2.5e-15)
    assert (other, coupling) == ("phi1_n", pytest.approx(0.75e-15))


def test_analog_neighbours_are_not_logic():
    total, (other, coupling) = figures("known.spice")["vref"]
    assert total == pytest.approx(5.0e-15)
    assert (other, coupling) == ("none", 0.0)


def test_garbled_capacitor_fails():
    with pytest.raises(parasitics.ParasiticError):
        figures("garbled.spice")


def test_netlist_without_capacitors_fails():
    with pytest.raises(parasitics.ParasiticError):
        figures("nocaps.spice")
