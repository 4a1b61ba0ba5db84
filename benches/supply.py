# =============================================================================
# supply.py   Enabled supply current over whole periods
# =============================================================================

from bench_io import measure, report, supply, waveform

SKIP = 3      # periods left for start-up

currents = []
for code in (16, 31):
    time, clk, current = waveform(f"supply_code{code}.txt", "v(clk)", "i(vdd)")
    edges = measure.rising_edges(time, clk, supply() / 2)
    if len(edges) < SKIP + 4:
        raise SystemExit(f"code {code}: {len(edges)} rising edges, too few for whole periods")

    # The source current is negative when it feeds the macro.
    drawn = -measure.mean_between(time, current, edges[SKIP], edges[-1]) * 1e6
    currents.append(drawn)
    report(f"idd_on_ua_code{code}", drawn, 3)
    report(f"periods_code{code}", len(edges) - 1 - SKIP, 0)

report("idd_on_ua", max(currents), 3)
