# =============================================================================
# noise.py   Period jitter estimate from the crossing noise runs
# =============================================================================

import math
import os
import re

from bench_io import measure, report, report_cost, run_dir, supply, waveform

START    = 2.5e-6    # after the bias settles from the boost, as in noise.sp
APPROACH = 0.05      # below VREF
OUTPUTS  = {1: "set_n", 2: "reset_n"}
RAMPS    = {1: "ramp1", 2: "ramp2"}

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def operating_point(name):
    """Node voltages that the deck printed after one operating point."""
    path = os.path.join(run_dir(), name)
    if not os.path.isfile(path):
        raise SystemExit(f"no operating point file {path}")
    values = {}
    for line in open(path):
        if not line.strip():
            continue
        found = LINE.match(line)
        try:
            values[found.group(1).lower()] = float(found.group(2))
        except (AttributeError, ValueError):
            raise SystemExit(f"{name}: unreadable line {line.strip()!r}") from None
    return values


def node(values, name, file):
    """One node voltage of an operating point."""
    key = f"v({name})"
    if key not in values or not math.isfinite(values[key]):
        raise SystemExit(f"{file} has no value for {key}")
    return values[key]


def density(name, column):
    """Frequency and one noise density of a spectrum file."""
    columns = measure.read_columns(os.path.join(run_dir(), name), scale="frequency")
    return columns["frequency"], measure.column(columns, column)


# -----------------------------------------------------------------------------
# Running oscillator
# -----------------------------------------------------------------------------

signals = ["v(clk)", "v(xfix.xdut.vref)"] + [f"v(xfix.xdut.xcore.{RAMPS[side]})" for side in (1, 2)] \
    + [f"v(xfix.xdut.xcore.{OUTPUTS[side]})" for side in (1, 2)]
time, clk, vref, *traces = waveform("noise_transient.txt", *signals)
ramps, outputs = dict(zip((1, 2), traces[:2])), dict(zip((1, 2), traces[2:]))

oscillation = measure.frequency(time, clk, supply() / 2, start=START, min_periods=3)
threshold = measure.mean_between(time, vref, START, time[-1])

# Each ramp's slope is taken over the last 50 mV below VREF, before its
# comparator reacts, and each comparator's delay runs from that crossing to
# its output at half the supply. The two sides differ by their wiring only,
# so the estimate takes the mean of the two.
slopes, delays = {}, {}
for side in (1, 2):
    below = measure.rising_edges(time, ramps[side], threshold - APPROACH, start=START)
    crossings = measure.rising_edges(time, ramps[side], threshold, start=START)
    falls = [edge for edge in measure.crossings(time, outputs[side], supply() / 2, "fall") if edge >= START]
    rises = measure.delays(below, crossings)
    slopes[side] = APPROACH * len(rises) / sum(rises)
    responses = measure.delays(crossings, falls)
    delays[side] = sum(responses) / len(responses)

# -----------------------------------------------------------------------------
# Frozen crossings
# -----------------------------------------------------------------------------
# An operating point found by transient can stop with the bias or the latch
# unsettled, so each must show the running oscillator's VREF and CLK at a
# rail. On the approach the comparator must sit at its rail, and at the trip
# point its output must stay near half the supply.

for side in (1, 2):
    for state in ("approach", "trip"):
        name = f"noise_{state}{side}_op.txt"
        values = operating_point(name)
        reference_level = node(values, "xfix.xdut.vref", name)
        ramp_level = node(values, f"xfix.xdut.xcore.{RAMPS[side]}", name)
        output_level = node(values, f"xfix.xdut.xcore.{OUTPUTS[side]}", name)
        clock_level = node(values, "clk", name)
        if abs(reference_level / threshold - 1) > 0.02:
            raise SystemExit(f"{name}: VREF {reference_level:.4f} V is not that of the running oscillator "
                             f"({threshold:.4f} V)")
        if 0.1 * supply() < clock_level < 0.9 * supply():
            raise SystemExit(f"{name}: the latch has not settled (CLK {clock_level:.3f} V)")
        if state == "approach":
            if not 0.04 < reference_level - ramp_level < 0.06 or output_level < 0.9 * supply():
                raise SystemExit(f"{name}: ramp {side} is not held below VREF with its comparator at the rail")
        elif abs(ramp_level - reference_level) > 0.01 or not 0.3 * supply() < output_level < 0.7 * supply():
            raise SystemExit(f"{name}: comparator {side} is not held at its trip point")

# -----------------------------------------------------------------------------
# Band and jitter
# -----------------------------------------------------------------------------
# The band starts at the oscillation frequency. Slower noise moves both half
# periods of a period alike and makes the frequency wander, rather than the
# period jitter. It ends at 1/(2 td), with td the comparator delay. Near its
# trip point the comparator output follows the integral of its input, so it
# averages the input noise over about td, and a boxcar of length td has a
# noise bandwidth of 1/(2 td). The comparators' small-signal bandwidth at the
# trip point lies below the oscillation frequency and has no meaning for a
# crossing. VREF's own pole lies inside this band.
#
# The two crossings of a period are added in power. Above the oscillation
# frequency VREF noise decorrelates within half a period, and the weight
# 4 cos^2(pi f / 2 fosc) of two samples half a period apart averages to 2
# over a band of several octaves. The comparators' own noise is independent.
delay = (delays[1] + delays[2]) / 2
slope = (slopes[1] + slopes[2]) / 2
low, high = oscillation, 1 / (2 * delay)

# Both approach points see the same VREF node, so their powers are averaged.
powers = [measure.band_power(*density(f"noise_vref{side}.txt", "onoise_spectrum"), low, high) for side in (1, 2)]
reference_noise = math.sqrt(sum(powers) / 2)

comparator_noise, crossing_times = {}, {}
for side in (1, 2):
    spectrum = density(f"noise_comparator{side}.txt", "inoise_spectrum")
    comparator_noise[side] = math.sqrt(measure.band_power(*spectrum, low, high))
    crossing_times[side] = math.hypot(reference_noise, comparator_noise[side]) / slope
jitter = math.hypot(crossing_times[1], crossing_times[2])

report("band_low_mhz", low / 1e6, 3)
report("band_high_mhz", high / 1e6, 3)
report("comparator_delay_ns", delay * 1e9, 2)
report("slope_mv_per_ns", slope * 1e-6, 3)
report("vref_uv", reference_noise * 1e6, 1)
report("comparator1_uv", comparator_noise[1] * 1e6, 1)
report("comparator2_uv", comparator_noise[2] * 1e6, 1)
report("crossing1_ps", crossing_times[1] * 1e12, 1)
report("crossing2_ps", crossing_times[2] * 1e12, 1)
report("jitter_ps", jitter * 1e12, 1)
report_cost()
