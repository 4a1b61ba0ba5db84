# =============================================================================
# range.py   Frequency of every trim code and the steps between them
# =============================================================================

from bench_io import hold_scale, measure, report, report_cost, report_ibias, supply, waveform

# as in the deck
LEAD = 2.5e-6
HOLDS = tuple(hold * hold_scale() for hold in (1.8e-6, 1.5e-6, 1.3e-6, 1.15e-6))   # group g: codes 8g to 8g+7
CODES_PER_GROUP = 8
UNIT_STEP = 1 / 40                              # current step from code 0 to 1


def frequencies():
    """Frequency of each code from the last whole period of its hold, and the sink current."""
    time, clk, sink, *bits = waveform("range.txt", "v(clk)", "i(v.xfix.xsink.vsink)",
                                      "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)")
    found, start = [], LEAD
    for hold in HOLDS:
        for _ in range(CODES_PER_GROUP):
            if time[-1] < start + hold:
                raise SystemExit(f"the run ends at {time[-1]:.4e} s, before the hold that starts at {start:.4e} s")

            # the trim sources must hold this code through the middle of its hold
            code = len(found)
            middle = start + hold / 2
            seen = sum(1 << (4 - index) for index, bit in enumerate(bits)
                       if measure.value_at(time, bit, middle) > supply() / 2)
            if seen != code:
                raise SystemExit(f"code {seen} at {middle:.4e} s, where code {code} should be held")
            found.append(1 / measure.last_period(time, clk, supply() / 2, start, start + hold))
            start += hold
    return found, [measure.mean_between(time, sink, LEAD, time[-1])]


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
