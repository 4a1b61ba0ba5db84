# =============================================================================
# code_change.py   Periods around a TRIM change while CLK runs
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from bench_io import measure, report, report_cost, supply, waveform  # noqa: E402

STEADY = 3          # last periods that give code 16's steady state
BAND   = 0.2        # %, settled band

time, clk, code_bit = waveform("code_change.txt", "v(clk)", "v(t4)")
vdd = supply()
changed = measure.crossings(time, code_bit, vdd / 2, "rise")
if len(changed) != 1:
    raise SystemExit(f"{len(changed)} TRIM changes found, 1 expected")
changed = changed[0]

edges = measure.rising_edges(time, clk, vdd / 2, start=1e-6)
periods = measure.periods(edges)
before = [period for edge, period in zip(edges, periods) if edge + period < changed]
spanning = [period for edge, period in zip(edges, periods) if edge < changed <= edge + period]
after = [(edge, period) for edge, period in zip(edges, periods) if edge >= changed]
if len(before) < 2 or len(after) < STEADY + 3:
    raise SystemExit(f"{len(before)} periods before and {len(after)} after the change")

steady = sum(period for _, period in after[-STEADY:]) / STEADY
deviation = [(edge, (period / steady - 1) * 100) for edge, period in after]
unsettled = [edge + steady for edge, value in deviation if abs(value) > BAND]

report("period15_ns", before[-1] * 1e9, 3)
report("period16_ns", steady * 1e9, 3)
report("change_period_pct", (spanning[0] / steady - 1) * 100, 3)
report("first_period_pct", deviation[0][1], 3)
report("tail_pct", max((value for _, value in deviation[1:]), key=abs), 3)
report("settle_us", (max(unsettled) - changed) * 1e6 if unsettled else 0.0, 3)
for index, (edge, value) in enumerate(deviation[:8]):
    report(f"period{index + 1}_pct", value, 3)
report_cost()
