# =============================================================================
# test_model_bench.py   Fit, wiring and start-up readings of the model bench
# =============================================================================

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402

CORE = os.path.join(ROOT, "tests", "cases", "model", "core.spice")


# -----------------------------------------------------------------------------
# Delay fit
# -----------------------------------------------------------------------------

def delays(fixed, ramp, slopes):
    return [(slope, fixed + ramp * math.sqrt(1e6 / slope)) for slope in slopes]


def test_fit_returns_both_terms():
    fixed, ramp = model.fit_delay(delays(20e-9, 30e-9, (1.3e6, 1.8e6, 2.4e6)))
    assert fixed == pytest.approx(20e-9, rel=1e-9)
    assert ramp == pytest.approx(30e-9, rel=1e-9)


def test_fit_does_not_depend_on_order():
    points = delays(24e-9, 31e-9, (2.5e6, 1.4e6, 1.9e6))
    assert model.fit_delay(points) == pytest.approx(model.fit_delay(points[::-1]), rel=1e-12)


def test_fit_of_a_flat_delay_has_no_slope_term():
    fixed, ramp = model.fit_delay(delays(40e-9, 0.0, (1.3e6, 2.4e6)))
    assert fixed == pytest.approx(40e-9, rel=1e-9)
    assert ramp == pytest.approx(0.0, abs=1e-18)


# -----------------------------------------------------------------------------
# Wiring of the extracted core
# -----------------------------------------------------------------------------

def test_wire_loads_lump_the_core_nets():
    loads = model.wire_loads(CORE)
    assert model.total(loads, "ramp1") == pytest.approx(12.1e-15)
    assert model.total(loads, "ramp2") == pytest.approx(17e-15)
    assert model.total(loads, "vbp") == pytest.approx(800e-15)


def test_wire_loads_keep_the_coupling_to_vdd_apart(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(open(CORE).read().replace("Cw5 vbp vss 800f", "Cw5 vbp vss 200f\nCw50 vdd vbp 600f"))
    loads = model.wire_loads(str(path))["vbp"]
    assert loads["vss"] == pytest.approx(200e-15)
    assert loads["vdd"] == pytest.approx(600e-15)


def test_wire_loads_leave_out_a_leaf_coupling():
    # set_slow to rst1 is the latch's own coupling, so rst1 keeps 24 fF
    assert model.total(model.wire_loads(CORE), "rst1") == pytest.approx(24e-15)


def test_wire_loads_read_only_the_core():
    assert "sum" not in model.wire_loads(CORE)


def test_wire_loads_fail_without_a_net(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("".join(line for line in open(CORE) if not line.startswith("Cw12 ")))
    with pytest.raises(model.BenchError, match="clk"):
        model.wire_loads(str(path))


def test_wire_loads_fail_on_a_garbled_value(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(open(CORE).read().replace("Cw5 vbp vss 800f", "Cw5 vbp vss 8x0f"))
    with pytest.raises(model.BenchError):
        model.wire_loads(str(path))


# -----------------------------------------------------------------------------
# Leaf wiring and start-up
# -----------------------------------------------------------------------------

def test_leaf_lines_follow_the_port_names(tmp_path):
    path = tmp_path / "cells.spice"
    text = "".join(f".subckt {cell} a b\n.ends\n" for _, cell, _ in model.LEAVES)
    path.write_text(text.replace(".subckt tansy_comp a b", ".subckt tansy_comp vdd inp out"))
    lines = model.leaf_lines(str(path))
    assert "xcmp1 vdd ramp1 set_n tansy_comp" in lines
    assert "xcmp2 vdd ramp2 reset_n tansy_comp" in lines


def test_leaf_lines_fail_without_a_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt tansy_dac a b\n.ends\n")
    with pytest.raises(model.BenchError, match="tansy_comp"):
        model.leaf_lines(str(path))


def start_run(onset, current=1e-6, threshold=0.4, step=1e-9, stop=2e-6):
    time = [index * step for index in range(int(stop / step) + 1)]
    into = [current if moment >= onset else 0.0 for moment in time]
    vref = [threshold] * len(time)
    return {"trace": (time, into, vref), "enabled": 0.0, "threshold": threshold, "current": {16: current}}


def test_start_time_is_the_current_onset():
    assert model.start_time(start_run(0.3e-6), 0.5e-12) == pytest.approx(0.3e-6, abs=2e-9)


def test_start_time_fails_when_the_ramp_never_crosses():
    with pytest.raises(model.BenchError):
        model.start_time(start_run(0.3e-6, current=1e-9), 0.5e-12)
