# =============================================================================
# iref.py   Frequency shift for a 30% move of the reference current
# =============================================================================

from bench_io import measure, reference, report, report_cost, supply, waveform

START = 2.5e-6     # after start-up

frequencies, references, sinks = {}, {}, {}
for scale in ("0.7", "1", "1.3"):
    time, clk, vref, sink = waveform(f"iref_scale{scale}.txt", "v(clk)", "v(xfix.xdut.vref)", "i(v.xfix.xsink.vsink)")
    frequencies[scale] = measure.frequency(time, clk, supply() / 2, start=START, min_periods=4)
    references[scale] = measure.mean_between(time, vref, START, time[-1])
    sinks[scale] = measure.mean_between(time, sink, START, time[-1])

shifts = []
for scale in ("0.7", "1.3"):
    shift = (frequencies[scale] / frequencies["1"] - 1) * 100
    shifts.append(abs(shift))
    name = scale.replace(".", "p")
    report(f"shift_pct_iref{name}", shift, 3)
    report(f"vref_v_iref{name}", references[scale], 4)
    report(f"ibias_ua_iref{name}", sinks[scale] * 1e6, 4)
report("f_mhz_nominal", frequencies["1"] / 1e6, 4)
report("shift_pct", max(shifts), 3)

# the sink at each scale, against its own target
errors = [sinks[scale] / (float(scale) * reference()) - 1 for scale in sinks]
report("ibias_ua", sinks["1"] * 1e6, 4)
report("ibias_error_pct", max(errors, key=abs) * 100, 3)
report_cost()
