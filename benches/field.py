# =============================================================================
# field.py   Frequency through a field gap and under supply ripple
# =============================================================================

from bench_io import measure, reference, report, report_cost, supply, waveform

# sequence, as in the deck
EN_AT       = 0.2e-6
VDD_LOW     = 1.1
VDD_HIGH    = 1.32
GAP_SCALE   = 0.7
OVER_SCALE  = 1.1
RAMP        = 1e-6
GAP_AT      = 6e-6
GAP_HOLD    = 13.1e-6
OVER_HOLD   = 3e-6
SETTLE      = 1e-6
RIPPLE      = 25e-3
FAST_RATE   = 13.56e6
FAST_CYCLES = 41
SLOW_RATE   = 320e3

OVER_AT    = GAP_AT + RAMP + GAP_HOLD
BACK_AT    = OVER_AT + RAMP + OVER_HOLD
RIPPLE_AT  = BACK_AT + RAMP + SETTLE
SLOW_AT    = RIPPLE_AT + FAST_CYCLES / FAST_RATE
RIPPLE_END = SLOW_AT + 1 / SLOW_RATE

# windows
STEADY    = (3e-6, GAP_AT)
SAG       = (OVER_AT - 10e-6, OVER_AT)
OVERSHOOT = (BACK_AT - 2e-6, BACK_AT)
RATES     = {"13m56": (RIPPLE_AT, SLOW_AT), "320k": (SLOW_AT, RIPPLE_END)}

SUPPLY_TOLERANCE = 2e-3    # supply against the sequence (V)
RIPPLE_TOLERANCE = 0.1     # ripple swing against 2 x RIPPLE
RIPPLE_PERIODS   = 4       # fewest whole periods under each rate

# An ideal core moves a period by (dI/dt)/I times Tramp/2, taken here as a
# quarter of the steady period, for the gap's fall. This is an upper bound,
# because it leaves out VREF's own time constant, by which VREF lags the
# current as the ramp does.
IDEAL_SLEW = 0.3e6         # (dI/dt)/I of the gap's fall (1/s)


def check_supply(time, vdd):
    """Stop unless the saved supply follows the sequence that this script assumes."""
    if time[-1] < RIPPLE_END:
        raise SystemExit(f"the run ends at {time[-1]:.4e} s, before the ripple ends at {RIPPLE_END:.4e} s")
    centre = min(max(supply(), VDD_LOW + RIPPLE), VDD_HIGH - RIPPLE)
    for name, moment, expected in (("gap", OVER_AT - GAP_HOLD / 2, VDD_LOW),
                                   ("overshoot", BACK_AT - OVER_HOLD / 2, VDD_HIGH),
                                   ("return", RIPPLE_AT - SETTLE, supply()),
                                   ("ripple centre", RIPPLE_AT, centre)):
        found = measure.value_at(time, vdd, moment)
        if abs(found - expected) > SUPPLY_TOLERANCE:
            raise SystemExit(f"{name}: supply {found:.4f} V at {moment:.4e} s, {expected:.4f} V expected")
    for name, (start, stop) in RATES.items():
        inside = [value for moment, value in zip(time, vdd) if start <= moment <= stop]
        swing = max(inside) - min(inside)
        if abs(swing / (2 * RIPPLE) - 1) > RIPPLE_TOLERANCE:
            raise SystemExit(f"ripple {name}: {swing * 1e3:.1f} mV peak to peak, {2 * RIPPLE * 1e3:.0f} mV expected")


def worst_period(time, clk, start, stop, period, fewest=1):
    """Moment and signed deviation of the period farthest from period, with both edges inside the window."""
    edges = measure.rising_edges(time, clk, supply() / 2, start=start, stop=stop)
    spans = measure.periods(edges)
    if len(spans) < fewest:
        raise SystemExit(f"{len(spans)} whole periods in [{start:.4e}, {stop:.4e}] s, {fewest} needed")
    index, deviation = measure.worst_deviation(spans, period)
    return edges[index], deviation


def main():
    time, vdd, clk, boost, sink = waveform("field.txt", "v(vdd)", "v(clk)", "v(xfix.xdut.xcore.xdac_boost)",
                                           "i(v.xfix.xsink.vsink)")
    check_supply(time, vdd)
    level = supply() / 2

    # mean frequency
    steady = measure.frequency(time, clk, level, *STEADY, min_periods=4)
    sag = measure.frequency(time, clk, level, *SAG, min_periods=4)
    overshoot = measure.frequency(time, clk, level, *OVERSHOOT, min_periods=2)
    sag_shift = (sag / steady - 1) * 100
    overshoot_shift = (overshoot / steady - 1) * 100
    report("steady_mhz", steady / 1e6, 4)
    report("sag_mhz", sag / 1e6, 4)
    report("overshoot_mhz", overshoot / 1e6, 4)
    report("sag_signed_pct", sag_shift, 3)
    report("overshoot_signed_pct", overshoot_shift, 3)
    report("sag_pct", abs(sag_shift), 3)
    report("overshoot_pct", abs(overshoot_shift), 3)

    # single periods under ripple
    period = 1 / steady
    ripples = []
    for name, window in RATES.items():
        _, deviation = worst_period(time, clk, *window, period, RIPPLE_PERIODS)
        report(f"ripple_signed_pct_{name}", deviation * 100, 3)
        ripples.append(deviation * 100)
    ripple = max(ripples, key=abs)
    report("ripple_signed_pct", ripple, 3)
    report("ripple_pct", abs(ripple), 3)

    # single periods from the end of the steady window on
    last_steady = measure.rising_edges(time, clk, level, *STEADY)[-1]
    moment, deviation = worst_period(time, clk, last_steady, time[-1], period)
    report("period_at_us", moment * 1e6, 3)
    report("period_signed_pct", deviation * 100, 3)
    report("period_pct", abs(deviation) * 100, 3)
    report("ideal_period_pct", IDEAL_SLEW * period / 4 * 100, 3)

    # sink current against its own target
    errors = []
    for name, window, scale in (("steady", STEADY, 1.0), ("gap", SAG, GAP_SCALE), ("overshoot", OVERSHOOT, OVER_SCALE)):
        current = measure.mean_between(time, sink, *window)
        report(f"ibias_ua_{name}", current * 1e6, 4)
        errors.append(current / (scale * reference()) - 1)
    report("ibias_error_pct", max(errors, key=abs) * 100, 3)

    # boost pulses after the start-up's own, against half the supply of each moment
    found = measure.pulses(time, boost, vdd, start=EN_AT)
    if not found:
        raise SystemExit("the boost never fired after EN, so there is no release to count from")
    report("boost_pulses", measure.refires(found), 0)
    report_cost()
    if found[-1][1] is None:
        raise SystemExit(f"the boost rose at {found[-1][0] * 1e6:.3f} us and was still high at the end")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"field: {error}")
