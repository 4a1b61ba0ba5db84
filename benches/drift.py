# =============================================================================
# drift.py   Frequency drift with the code frozen
# =============================================================================

from bench_io import hold_scale, measure, report, report_cost, report_ibias, supply, waveform

# code holds at the slow corner's process, as in the deck
LEAD = 1.5e-6
HOLDS = {0: 2.7e-6, 16: 1.8e-6, 31: 1.5e-6}
ROUNDING = 1e-12


def windows():
    """Start and end of each code's hold."""
    start = LEAD
    for code, hold in HOLDS.items():
        hold *= hold_scale()
        yield code, start, start + hold
        start += hold


def headroom(time, clk, ramp, steer, total, start, stop, level):
    """Least cascode and unit |Vds| at the ramp peaks of one hold."""
    cascode, unit = [], []
    for edge in measure.rising_edges(time, clk, level, start=start, stop=stop):
        cascode.append(measure.value_at(time, steer, edge) - measure.value_at(time, ramp, edge))
        unit.append(supply() - measure.value_at(time, total, edge))
    if not cascode:
        raise SystemExit(f"no ramp peak in [{start:.3e}, {stop:.3e}] s")
    return min(cascode), min(unit)


time, clk, ramp, steer, total, sink = waveform("drift_here.txt", "v(clk)", "v(xfix.xdut.xcore.ramp1)",
                                                "v(xfix.xdut.xcore.xdac_steer1)", "v(xfix.xdut.xcore.xdac_sum)",
                                                "i(v.xfix.xsink.vsink)")
nominal_time, nominal_clk, nominal_sink = waveform("drift_nominal.txt", "v(clk)", "i(v.xfix.xsink.vsink)")

drifts = []
for code, start, stop in windows():
    # The last hold ends with the transient, to the deck's rounding. A
    # transient that ended any earlier fails.
    end = min(time[-1], nominal_time[-1])
    if stop - end > ROUNDING:
        raise SystemExit(f"a transient ended at {end:.6e} s, before the hold of code {code} at {stop:.6e} s")
    stop = min(stop, end)
    f_here = 1 / measure.last_period(time, clk, supply() / 2, start, stop)
    f_nominal = 1 / measure.last_period(nominal_time, nominal_clk, 0.6, start, stop)
    drift = (f_here / f_nominal - 1) * 100
    drifts.append(abs(drift))
    report(f"f_mhz_code{code}", f_here / 1e6, 4)
    report(f"f_nominal_mhz_code{code}", f_nominal / 1e6, 4)
    report(f"drift_pct_code{code}", drift, 3)

    # DR-1: the rising CLK edge marks the peak of ramp 1
    cascode, unit = headroom(time, clk, ramp, steer, total, start, stop, supply() / 2)
    report(f"cascode_vds_v_code{code}", cascode, 3)
    report(f"unit_vds_v_code{code}", unit, 3)

report("drift_pct", max(drifts), 3)
report_ibias([measure.mean_between(time, sink, LEAD, time[-1]),
              measure.mean_between(nominal_time, nominal_sink, LEAD, nominal_time[-1])])
report_cost()
