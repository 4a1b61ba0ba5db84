# =============================================================================
# startup.py   First edge and settling figures from the startup runs
# =============================================================================

from bench_io import measure, report, supply, waveform

ENABLE    = 1.0e-6      # EN edge in the deck
STEADY    = 4           # last periods that define steady state
BRANCH_AT = 300e-9      # DR-2 probe time after EN

first_edges, settles = [], []
for code in (0, 31):
    time, clk, vref, vbp, vbpc = waveform(f"startup_code{code}.txt", "v(clk)", "v(xfix.xdut.vref)",
                                          "v(xfix.xdut.xcore.vbp)", "v(xfix.xdut.xcore.xdac.vbpc)")
    edges = measure.rising_edges(time, clk, supply() / 2, start=ENABLE)
    spans = measure.periods(edges)
    if len(spans) < STEADY + 3:
        raise SystemExit(f"code {code}: {len(spans)} periods after EN, too few to judge settling")

    # steady state from the last periods, settling from the third on
    steady = sum(spans[-STEADY:]) / STEADY
    _, worst = measure.worst_deviation(spans[2:-STEADY], steady)
    first_edges.append((edges[0] - ENABLE) * 1e6)
    settles.append(abs(worst) * 100)

    # diagnostics
    vref_steady = measure.mean_between(time, vref, edges[-STEADY - 1], edges[-1])
    vref_edge = measure.value_at(time, vref, edges[0])
    branch = measure.value_at(time, vref, ENABLE + BRANCH_AT) / vref_steady
    report(f"first_edge_us_code{code}", first_edges[-1], 3)
    report(f"settle_pct_code{code}", settles[-1], 3)
    report(f"first_period_pct_code{code}", (spans[0] / steady - 1) * 100, 2)
    report(f"branch_pct_300ns_code{code}", branch * 100, 1)
    report(f"vref_first_edge_v_code{code}", vref_edge, 4)
    report(f"vref_first_edge_pct_code{code}", vref_edge / vref_steady * 100, 1)
    report(f"vref_steady_v_code{code}", vref_steady, 4)
    report(f"vbp_v_code{code}", measure.value_at(time, vbp, edges[-1]), 4)
    report(f"vbpc_v_code{code}", measure.value_at(time, vbpc, edges[-1]), 4)

report("first_edge_us", max(first_edges), 3)
report("settle_pct", max(settles), 3)
