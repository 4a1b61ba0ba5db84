# =============================================================================
# leakage.py   Disabled supply current and each block's share
# =============================================================================

from bench_io import measure, report, report_cost, supply, waveform

START, STOP = 2e-6, 3e-6

blocks = ("dac", "cmp1", "cmp2", "latch")
time, clk, total, sink, *parts = waveform("leakage.txt", "v(clk)", "i(vdd)", "i(v.xfix.xsink.vsink)",
                                          *(f"i(vdd_{block})" for block in blocks))
if max(clk) > supply() / 2:
    raise SystemExit("CLK rose with EN low")

whole = -measure.mean_between(time, total, START, STOP) * 1e9
shares = [-measure.mean_between(time, part, START, STOP) * 1e9 for part in parts]
for block, share in zip(blocks, shares):
    report(f"idd_off_na_{block}", share, 3)
report("idd_off_na_blocks", sum(shares), 3)
report("idd_off_na", whole, 3)

# IBIAS is cut inside at EN low, so the sink delivers only leakage
report("ibias_na", measure.mean_between(time, sink, START, STOP) * 1e9, 3)
report_cost()
