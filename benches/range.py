# =============================================================================
# range.py   Frequency of every trim code and the steps between them
# =============================================================================

from bench_io import measure, report, report_cost, report_ibias, supply, waveform

# as in the deck
LEAD = 2.5e-6
HOLDS = (1.8e-6, 1.5e-6, 1.3e-6, 1.15e-6)      # run seg holds codes 8*seg to 8*seg+7
CODES_PER_RUN = 8
UNIT_STEP = 1 / 40                              # current step from code 0 to 1


def frequencies():
    """Frequency of each code from the last whole period of its hold, and the sink currents."""
    found, sinks = [], []
    for seg, hold in enumerate(HOLDS):
        time, clk, sink = waveform(f"range_seg{seg}.txt", "v(clk)", "i(v.xfix.xsink.vsink)")
        if time[-1] < LEAD + CODES_PER_RUN * hold:
            raise SystemExit(f"run {seg} ends at {time[-1]:.4e} s, before its last hold")
        for local in range(CODES_PER_RUN):
            start = LEAD + local * hold
            found.append(1 / measure.last_period(time, clk, supply() / 2, start, start + hold))
        sinks.append(measure.mean_between(time, sink, LEAD, time[-1]))
    return found, sinks


frequency, sinks = frequencies()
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
report_ibias(sinks)
report_cost()
