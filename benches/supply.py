# =============================================================================
# supply.py   Enabled supply current over whole periods
# =============================================================================

from bench_io import measure, report, report_cost, report_ibias, supply, waveform

SKIP = 3              # periods left for start-up
EARLY, LATE = 60e-9, 120e-9   # ramp samples after release

currents, sinks = [], []
for code in (16, 31):
    time, clk, current, ramp, sink = waveform(f"supply_code{code}.txt", "v(clk)", "i(vdd)", "v(xfix.xdut.xcore.ramp1)",
                                              "i(v.xfix.xsink.vsink)")
    edges = measure.rising_edges(time, clk, supply() / 2)
    if len(edges) < SKIP + 4:
        raise SystemExit(f"code {code}: {len(edges)} rising edges, too few for whole periods")

    # The source current is negative when it feeds the macro.
    drawn = -measure.mean_between(time, current, edges[SKIP], edges[-1]) * 1e6
    currents.append(drawn)
    report(f"idd_on_ua_code{code}", drawn, 3)
    sinks.append(measure.mean_between(time, sink, edges[SKIP], edges[-1]))
    report(f"periods_code{code}", len(edges) - 1 - SKIP, 0)

    # DR-6: ramp 1 is released as CLK falls; its start is the line through
    # two early samples taken back to that moment
    starts = []
    for fall in measure.crossings(time, clk, supply() / 2, "fall")[SKIP:-1]:
        early = measure.value_at(time, ramp, fall + EARLY)
        late = measure.value_at(time, ramp, fall + LATE)
        starts.append(early - (late - early) * EARLY / (LATE - EARLY))
    report(f"ramp_start_mv_code{code}", sum(starts) / len(starts) * 1e3, 2)

report("idd_on_ua", max(currents), 3)
report_ibias(sinks)
report_cost()
