# =============================================================================
# range.py   Frequency of every trim code and the steps between them
# =============================================================================

from bench_io import measure, report, supply, waveform

LEAD, HOLD = 3e-6, 2.4e-6     # as in the deck
CODES_PER_RUN = 8             # codes 8*seg to 8*seg+7 in run seg
UNIT_STEP = 1 / 40            # current step from code 0 to 1


def frequencies():
    """Frequency of each code, from the last full period of its hold."""
    found = []
    for seg in range(32 // CODES_PER_RUN):
        time, clk = waveform(f"range_seg{seg}.txt", "v(clk)")
        for local in range(CODES_PER_RUN):
            start = LEAD + local * HOLD
            found.append(1 / measure.last_period(time, clk, supply() / 2, start, start + HOLD))
    return found


frequency = frequencies()
steps = [(high / low - 1) * 100 for low, high in zip(frequency, frequency[1:])]
for code, value in enumerate(frequency):
    report(f"f_code{code}_mhz", value / 1e6, 4)
for code, step in enumerate(steps):
    report(f"step_pct_{code}_{code + 1}", step, 3)

# delay share seen as compression of the first step
report("compression_pct", (1 - steps[0] / 100 / UNIT_STEP) * 100, 2)
report("margin_low_pct", (2.0e6 / frequency[1] - 1) * 100, 2)
report("margin_high_pct", (frequency[30] / 2.0e6 - 1) * 100, 2)
report("max_step_pct", max(abs(step) for step in steps), 3)
