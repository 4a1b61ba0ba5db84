# =============================================================================
# drift.py   Frequency drift with the code frozen
# =============================================================================

from bench_io import measure, report, supply, waveform

START = 2.5e-6     # after start-up

drifts = []
for code in (0, 16, 31):
    here = waveform(f"drift_here_code{code}.txt", "v(clk)")
    nominal = waveform(f"drift_nominal_code{code}.txt", "v(clk)")
    f_here = measure.frequency(*here, supply() / 2, start=START, min_periods=3)
    f_nominal = measure.frequency(*nominal, 0.6, start=START, min_periods=3)
    drift = (f_here / f_nominal - 1) * 100
    drifts.append(abs(drift))
    report(f"f_mhz_code{code}", f_here / 1e6, 4)
    report(f"f_nominal_mhz_code{code}", f_nominal / 1e6, 4)
    report(f"drift_pct_code{code}", drift, 3)

report("drift_pct", max(drifts), 3)
