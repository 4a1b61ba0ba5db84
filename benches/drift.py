# =============================================================================
# drift.py   Frequency drift with the code frozen
# =============================================================================

from bench_io import measure, report, supply, waveform

START = 2.5e-6     # after start-up

def headroom(time, clk, ramp, steer, total):
    """Least cascode and unit |Vds| at the ramp peaks after start-up."""
    cascode, unit = [], []
    for edge in measure.rising_edges(time, clk, supply() / 2, start=START):
        cascode.append(measure.value_at(time, steer, edge) - measure.value_at(time, ramp, edge))
        unit.append(supply() - measure.value_at(time, total, edge))
    if not cascode:
        raise SystemExit("no ramp peak after start-up")
    return min(cascode), min(unit)


drifts = []
for code in (0, 16, 31):
    time, clk, ramp, steer, total = waveform(f"drift_here_code{code}.txt", "v(clk)", "v(xfix.xdut.xcore.ramp1)",
                                             "v(xfix.xdut.xcore.xdac.steer1)", "v(xfix.xdut.xcore.xdac.sum)")
    nominal = waveform(f"drift_nominal_code{code}.txt", "v(clk)")
    f_here = measure.frequency(time, clk, supply() / 2, start=START, min_periods=3)
    f_nominal = measure.frequency(*nominal, 0.6, start=START, min_periods=3)
    drift = (f_here / f_nominal - 1) * 100
    drifts.append(abs(drift))
    report(f"f_mhz_code{code}", f_here / 1e6, 4)
    report(f"f_nominal_mhz_code{code}", f_nominal / 1e6, 4)
    report(f"drift_pct_code{code}", drift, 3)

    # DR-1: the rising CLK edge marks the peak of ramp 1
    cascode, unit = headroom(time, clk, ramp, steer, total)
    report(f"cascode_vds_v_code{code}", cascode, 3)
    report(f"unit_vds_v_code{code}", unit, 3)

report("drift_pct", max(drifts), 3)
