# =============================================================================
# range.py   Frequency of every trim code and the steps between them
# =============================================================================

from bench_io import measure, report, supply, waveform

LEAD, HOLD = 3e-6, 2.4e-6     # as in the deck
UNIT_STEP = 1 / 40            # current step from code 0 to 1

time, clk = waveform("range.txt", "v(clk)")
frequencies = []
for code in range(32):
    start = LEAD + code * HOLD
    period = measure.last_period(time, clk, supply() / 2, start, start + HOLD)
    frequencies.append(1 / period)

steps = [(high / low - 1) * 100 for low, high in zip(frequencies, frequencies[1:])]
for code, frequency in enumerate(frequencies):
    report(f"f_code{code}_mhz", frequency / 1e6, 4)
for code, step in enumerate(steps):
    report(f"step_pct_{code}_{code + 1}", step, 3)

# delay share seen as compression of the first step
report("compression_pct", (1 - steps[0] / 100 / UNIT_STEP) * 100, 2)
report("margin_low_pct", (2.0e6 / frequencies[1] - 1) * 100, 2)
report("margin_high_pct", (frequencies[30] / 2.0e6 - 1) * 100, 2)
report("max_step_pct", max(abs(step) for step in steps), 3)
