# =============================================================================
# test_measure.py  Tests of the tansy_measure waveform package
# =============================================================================

import bisect
import math
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "measure"))

import tansy_measure as measure  # noqa: E402

NS        = 1e-9
EDGE      = 1 * NS
HIGH      = 1.2
LEVEL     = 0.6
PERIOD    = 500 * NS
DUTY      = 0.3
DELAY     = 37 * NS
CYCLES    = 10
TOLERANCE = 1e-4    # relative, 0.01 %


# -----------------------------------------------------------------------------
# Waveform builders
# -----------------------------------------------------------------------------

def pulse_train(rises, widths, stop, high=HIGH, seed=7):
    """Return unevenly sampled trapezoid pulses with 50 % points at rise and rise + width."""
    corners = [(0.0, 0.0)]
    for rise, width in zip(rises, widths):
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, high),
                    (rise + width - EDGE / 2, high), (rise + width + EDGE / 2, 0.0)]
    corners.append((stop, 0.0))
    corner_times = [moment for moment, _ in corners]

    # Random steps between the corners, which are kept as a simulator keeps breakpoints
    generator = random.Random(seed)
    moments = set(corner_times)
    moment = 0.0
    while moment < stop:
        moments.add(moment)
        moment += generator.uniform(0.3 * NS, 9 * NS)
    time = sorted(moments)

    values = []
    for moment in time:
        index = min(bisect.bisect_right(corner_times, moment), len(corners) - 1)
        (time_a, value_a), (time_b, value_b) = corners[index - 1], corners[index]
        values.append(value_a + (value_b - value_a) * (moment - time_a) / (time_b - time_a))
    return time, values


def square(cycles=CYCLES, period=PERIOD, duty=DUTY, high=HIGH):
    """Return a square wave with rising 50 % points at DELAY + k * period."""
    rises = [DELAY + cycle * period for cycle in range(cycles)]
    return pulse_train(rises, [duty * period] * cycles, DELAY + cycles * period, high)


def write_wrdata(path, time, values, name="v(clk)"):
    """Write one signal in the ngspice wrdata layout."""
    lines = [f" {'time':<16}{name:<16}"]
    lines += [f" {moment:.8e}  {value:.8e} " for moment, value in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Edges and frequency of a known square wave
# -----------------------------------------------------------------------------

def test_square_frequency():
    time, values = square()
    measured = measure.frequency(time, values, LEVEL)
    assert measured == pytest.approx(2.000e6, rel=TOLERANCE)


def test_square_edges():
    time, values = square()
    rises = [DELAY + cycle * PERIOD for cycle in range(CYCLES)]
    falls = [rise + DUTY * PERIOD for rise in rises]
    found = measure.crossings(time, values, LEVEL, "rise")
    assert found == pytest.approx(rises, abs=1e-12)
    assert measure.crossings(time, values, LEVEL, "fall") == pytest.approx(falls, abs=1e-12)
    assert measure.periods(found) == pytest.approx([PERIOD] * (CYCLES - 1), rel=1e-9)


def test_frequency_uses_rising_edges():
    # Only the last pulse is wider, so falling edges would give 1.875 MHz
    rises = [DELAY + cycle * PERIOD for cycle in range(4)]
    time, values = pulse_train(rises, [150 * NS, 150 * NS, 150 * NS, 250 * NS], DELAY + 4 * PERIOD)
    assert measure.frequency(time, values, LEVEL) == pytest.approx(2.000e6, rel=TOLERANCE)


def test_frequency_window():
    time, values = square()
    start, stop = DELAY + 2.2 * PERIOD, DELAY + 6.2 * PERIOD
    edges = measure.rising_edges(time, values, LEVEL, start, stop)
    assert edges == pytest.approx([DELAY + cycle * PERIOD for cycle in (3, 4, 5, 6)], abs=1e-12)
    assert measure.frequency(time, values, LEVEL, start, stop, min_periods=3) == pytest.approx(
        2.000e6, rel=TOLERANCE)
    with pytest.raises(measure.MeasureError, match="3 whole periods"):
        measure.frequency(time, values, LEVEL, start, stop, min_periods=4)


@pytest.mark.parametrize("first, second", [(480 * NS, 520 * NS), (520 * NS, 480 * NS)])
def test_last_period_both_orders(first, second):
    # The window stops before the last fall, so a falling-edge answer would be the first period
    rises = [50 * NS, 50 * NS + first, 50 * NS + first + second]
    time, values = pulse_train(rises, [150 * NS] * 3, rises[-1] + PERIOD)
    assert measure.last_period(time, values, LEVEL, 0.0, rises[-1] + 60 * NS) == pytest.approx(
        second, rel=1e-9)


# -----------------------------------------------------------------------------
# Worst deviation
# -----------------------------------------------------------------------------

# Periods in nanoseconds keep the last tie exact
@pytest.mark.parametrize("periods, worst, deviation", [
    ([500.0, 503.0, 494.0, 501.0], 494.0, -0.012),
    ([500.0, 497.0, 508.0, 502.0], 508.0, +0.016),
    ([495.0, 505.0],               505.0, +0.010),
])
def test_worst_deviation_both_orders(periods, worst, deviation):
    for order in (periods, periods[::-1]):
        index, found = measure.worst_deviation(order, 500.0)
        assert order[index] == worst
        assert found == pytest.approx(deviation, rel=1e-9)


# -----------------------------------------------------------------------------
# Touches, chatter and missing edges
# -----------------------------------------------------------------------------

def test_touch_is_not_an_edge():
    time = [moment * NS for moment in range(7)]
    values = [0.0, LEVEL, 0.0, LEVEL, LEVEL, 0.0, 0.0]
    assert measure.crossings(time, values, LEVEL, "rise", hysteresis=0.0) == []
    assert measure.crossings(time, values, LEVEL, "fall", hysteresis=0.0) == []
    upside = [HIGH - value for value in values]
    assert measure.crossings(time, upside, LEVEL, "fall", hysteresis=0.0) == []


def test_chatter_counts_once():
    time = [moment * NS for moment in range(14)]
    values = [0.0, 0.0, 0.55, 0.65, 0.57, 0.63, 0.59, 1.2, 1.2, 0.65, 0.55, 0.62, 0.0, 0.0]
    last_crossing = 6 * NS + (LEVEL - 0.59) / (1.2 - 0.59) * NS
    assert measure.crossings(time, values, LEVEL, "rise") == pytest.approx([last_crossing], abs=1e-15)
    assert len(measure.crossings(time, values, LEVEL, "fall")) == 1
    assert len(measure.crossings(time, values, LEVEL, "rise", hysteresis=0.0)) == 4


@pytest.mark.parametrize("flat", [0.0, LEVEL, HIGH])
def test_flat_signal_raises(flat):
    time, _ = square()
    with pytest.raises(measure.MeasureError, match="no rising edge"):
        measure.frequency(time, [flat] * len(time), LEVEL)


def test_single_edge_raises():
    time, values = pulse_train([100 * NS], [800 * NS], 1000 * NS)
    assert len(measure.crossings(time, values, LEVEL, "rise")) == 1
    with pytest.raises(measure.MeasureError, match="0 whole periods"):
        measure.frequency(time, values, LEVEL)
    with pytest.raises(measure.MeasureError, match="no whole period"):
        measure.last_period(time, values, LEVEL, None, None)
    with pytest.raises(measure.MeasureError, match="two edges"):
        measure.periods([100 * NS])


def test_too_few_periods_raises():
    time, values = square(cycles=3)
    assert measure.frequency(time, values, LEVEL, min_periods=2) == pytest.approx(2.000e6, rel=TOLERANCE)
    with pytest.raises(measure.MeasureError, match="2 whole periods in the window, 3 needed"):
        measure.frequency(time, values, LEVEL, min_periods=3)


def test_window_without_edges_raises():
    time, values = square()
    with pytest.raises(measure.MeasureError, match="no rising edge"):
        measure.frequency(time, values, LEVEL, DELAY + 10 * NS, DELAY + 400 * NS)


def test_window_outside_data_raises():
    time, values = square()
    with pytest.raises(measure.MeasureError, match="outside the data"):
        measure.frequency(time, values, LEVEL, 0.0, time[-1] + NS)
    with pytest.raises(measure.MeasureError, match="empty window"):
        measure.frequency(time, values, LEVEL, 2000 * NS, 1000 * NS)


# -----------------------------------------------------------------------------
# Window average
# -----------------------------------------------------------------------------

def test_mean_between_square_current():
    current = 1e-3
    time, values = square(high=current)
    start = DELAY - EDGE / 2
    assert measure.mean_between(time, values, start, start + 4 * PERIOD) == pytest.approx(
        DUTY * current, rel=1e-9)

    # Windows off the sample points need the interpolated end values
    plateau = DELAY + 10.123 * NS
    assert measure.mean_between(time, values, plateau, plateau + 100 * NS) == pytest.approx(
        current, rel=1e-9)
    fall = DELAY + DUTY * PERIOD
    assert measure.mean_between(time, values, fall - 50 * NS, fall + 50 * NS) == pytest.approx(
        current / 2, rel=1e-9)


def test_mean_between_ramp():
    time = [0.0, 1.0, 3.0, 7.0, 10.0]
    assert measure.mean_between(time, time, 0.5, 8.2) == pytest.approx(4.35, rel=1e-12)
    assert measure.mean_between(time, time, 1.0, 3.0) == pytest.approx(2.0, rel=1e-12)


def test_mean_between_bad_window_raises():
    time, values = square(high=1e-3)
    with pytest.raises(measure.MeasureError, match="outside the data"):
        measure.mean_between(time, values, -NS, 100 * NS)
    with pytest.raises(measure.MeasureError, match="empty window"):
        measure.mean_between(time, values, 100 * NS, 100 * NS)


# -----------------------------------------------------------------------------
# File reading
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("empty.txt",            "file is empty"),
    ("header_only.txt",      "no data rows"),
    ("no_header.txt",        ":1: no header line"),
    ("no_time_column.txt",   ":1: header has no time column"),
    ("ragged_row.txt",       ":4: expected 2 fields, found 1"),
    ("non_numeric.txt",      ":3: non-numeric field"),
    ("nan_value.txt",        ":3: non-finite value"),
    ("inf_value.txt",        ":3: non-finite value"),
    ("overflow.txt",         ":3: value out of range"),
    ("time_backwards.txt",   ":5: time goes backwards"),
    ("duplicate_column.txt", ":1: duplicate column v\\(clk\\)"),
    ("missing.txt",          "cannot read file"),
])
def test_garbled_file_raises(name, message):
    with pytest.raises(measure.MeasureError, match=name.replace(".", r"\.") + ".*" + message):
        measure.read_columns(CASES / name)


def test_ngspice_layout():
    columns = measure.read_columns(CASES / "ngspice_layout.txt")
    assert list(columns) == ["time", "v(clk)", "i(vdd)"]
    assert columns["time"] == [0.0, 1e-11, 2e-11, 4e-11]
    assert measure.column(columns, "V(CLK)")[3] == 4.8e-2
    assert measure.column(columns, "clk") is columns["v(clk)"]
    assert measure.column(columns, "vdd#branch")[1] == -1.2e-5
    with pytest.raises(measure.MeasureError, match="no column 'out'"):
        measure.column(columns, "out")


def test_bare_names():
    columns = measure.read_columns(CASES / "bare_names.txt")
    assert list(columns) == ["time", "clk", "vdd#branch"]
    assert measure.column(columns, "v(clk)") == [0.0, 1.2]
    assert measure.column(columns, "i(vdd)") == [-1e-5, -2e-5]


def test_equal_times_accepted():
    columns = measure.read_columns(CASES / "equal_times.txt")
    time, values = columns["time"], columns["v(clk)"]
    assert measure.crossings(time, values, LEVEL, "rise") == [1e-9]
    assert measure.mean_between(time, values, 0.0, 2e-9) == pytest.approx(0.6, rel=1e-12)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run_cli(*arguments):
    """Run the package as a program from the repository root."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "measure"))
    return subprocess.run([sys.executable, "-m", "tansy_measure", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def test_cli_square(tmp_path):
    path = tmp_path / "square.txt"
    write_wrdata(path, *square())
    result = run_cli(path, "--signal", "clk", "--level", LEVEL, "--min-periods", 9)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "f_mhz = 2.000000\nperiods = 9\n"


def test_cli_failures(tmp_path):
    path = tmp_path / "square.txt"
    write_wrdata(path, *square())
    result = run_cli(path, "--signal", "out", "--level", LEVEL)
    assert result.returncode != 0
    assert "no column 'out'" in result.stderr
    result = run_cli(path, "--signal", "clk", "--level", LEVEL, "--min-periods", 10)
    assert result.returncode != 0
    assert "9 whole periods in the window, 10 needed" in result.stderr
    result = run_cli(CASES / "ragged_row.txt", "--signal", "clk", "--level", LEVEL)
    assert result.returncode != 0
    assert "ragged_row.txt:4" in result.stderr
    assert result.stdout == ""


# -----------------------------------------------------------------------------
# Value at a moment
# -----------------------------------------------------------------------------

def test_value_at_edges_and_ramp():
    time, values = square(cycles=2)
    assert measure.value_at(time, values, DELAY) == pytest.approx(HIGH / 2, rel=1e-9)
    assert measure.value_at(time, values, DELAY + DUTY * PERIOD / 2) == pytest.approx(HIGH)
    assert measure.value_at(time, values, DELAY + DUTY * PERIOD + 10 * NS) == pytest.approx(0.0)
    assert measure.value_at([0.0, 2.0], [1.0, 5.0], 0.5) == pytest.approx(2.0)


@pytest.mark.parametrize("moment", [-1 * NS, 2 * DELAY + 2 * PERIOD, float("nan")])
def test_value_at_outside_raises(moment):
    time, values = square(cycles=2)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, values, moment)


# -----------------------------------------------------------------------------
# Pulses against half of a moving supply
# -----------------------------------------------------------------------------

def test_pulses_known_count():
    rises = [100 * NS, 700 * NS, 1300 * NS]
    time, values = pulse_train(rises, [200 * NS] * 3, 2000 * NS)
    found = measure.pulses(time, values, [HIGH] * len(time))
    assert [rise for rise, _ in found] == pytest.approx(rises, abs=1e-12)
    assert [fall for _, fall in found] == pytest.approx([rise + 200 * NS for rise in rises], abs=1e-12)
    assert measure.refires(found) == 2
    assert measure.refires(measure.pulses(time, values, [HIGH] * len(time), start=600 * NS)) == 1
    assert measure.refires([]) == 0


@pytest.mark.parametrize("widths", [(30 * NS, 600 * NS), (600 * NS, 30 * NS)])
def test_pulses_unequal_both_orders(widths):
    rises = [100 * NS, 1000 * NS]
    time, values = pulse_train(rises, widths, 2000 * NS)
    found = measure.pulses(time, values, [HIGH] * len(time))
    assert len(found) == 2
    assert [moment for pulse in found for moment in pulse] == pytest.approx(
        [rises[0], rises[0] + widths[0], rises[1], rises[1] + widths[1]], abs=1e-12)
    assert measure.refires(found) == 1


def test_pulse_against_ramping_supply():
    # The node follows a supply that ramps from 0 to 1.2 V over 2 us and lets
    # go at 1 us, when the supply is only 0.6 V: against half of the final
    # supply there is no pulse, against half of the moment's supply one.
    ramp, release = 2000 * NS, 1000 * NS
    time = sorted({moment * 5 * NS for moment in range(601)} | {release + EDGE})
    supply = [HIGH * min(moment / ramp, 1.0) for moment in time]
    values = [level if moment < release else level * max(0.0, 1 - (moment - release) / EDGE)
              for moment, level in zip(time, supply)]
    assert measure.crossings(time, values, HIGH / 2, "rise") == []
    found = measure.pulses(time, values, supply)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(0.0, abs=1e-12)
    assert found[0][1] == pytest.approx(release + EDGE / 2, abs=1e-12)


def test_pulse_still_high_and_chatter():
    time = [moment * NS for moment in range(12)]
    values = [0.0, 0.0, 0.55, 0.65, 0.57, 0.63, 0.9, 1.2, 0.65, 0.55, 0.62, 1.2]
    found = measure.pulses(time, values, [HIGH] * len(time))
    assert found == [(pytest.approx(4.5 * NS, rel=1e-9), None)]
    assert measure.refires(found) == 0
    assert len(measure.pulses(time, values, [HIGH] * len(time), hysteresis=0.0)) == 3
    # high at the start of the window
    assert measure.pulses(time, values, [HIGH] * len(time), start=7 * NS) == [(7 * NS, None)]


@pytest.mark.parametrize("change, message", [
    (lambda time, values, supply: (time, values, supply[:-1]),          "supply has"),
    (lambda time, values, supply: (time, values[:-1], supply),          "values has"),
    (lambda time, values, supply: (time, values, HIGH),                 "supply must be a waveform"),
    (lambda time, values, supply: (time, values, [0.0] * len(supply)),  "never rises above 0"),
    (lambda time, values, supply: ([], [], []),                         "two samples"),
    (lambda time, values, supply: (time, values[:3] + [float("nan")] + values[4:], supply), "finite"),
    (lambda time, values, supply: (time, values, supply[:3] + [float("inf")] + supply[4:]), "finite"),
    (lambda time, values, supply: (time[::-1], values, supply),         "backwards"),
])
def test_pulses_bad_input_raises(change, message):
    time, values = square(cycles=3)
    with pytest.raises(measure.MeasureError, match=message):
        measure.pulses(*change(time, values, [HIGH] * len(time)))


def test_pulses_bad_settings_raise():
    time, values = square(cycles=3)
    supply = [HIGH] * len(time)
    with pytest.raises(measure.MeasureError, match="outside the data"):
        measure.pulses(time, values, supply, 0.0, time[-1] + NS)
    with pytest.raises(measure.MeasureError, match="fraction"):
        measure.pulses(time, values, supply, fraction=1.5)
    with pytest.raises(measure.MeasureError, match="hysteresis"):
        measure.pulses(time, values, supply, hysteresis=-0.1)
    with pytest.raises(measure.MeasureError, match="pulses must be a list"):
        measure.refires(None)


def test_pulses_from_garbled_files(tmp_path):
    # a file without the boost column, and a file cut in mid-row
    path = tmp_path / "boost.txt"
    write_wrdata(path, *square(cycles=2), name="v(vdd)")
    columns = measure.read_columns(path)
    with pytest.raises(measure.MeasureError, match="no column 'boost'"):
        measure.column(columns, "boost")
    path.write_text(path.read_text() + " 1.0e-6\n")
    with pytest.raises(measure.MeasureError, match="expected 2 fields"):
        measure.read_columns(path)


# -----------------------------------------------------------------------------
# Delays between two edge lists
# -----------------------------------------------------------------------------

def test_delays_ramp_and_comparator():
    # A ramp of 2 mV/ns crosses 350 and 400 mV, and an output falls 27 ns after the second.
    slope = 2e-3 / NS
    starts = [DELAY + cycle * PERIOD for cycle in range(CYCLES)]
    crossings = [start + 0.4 / slope for start in starts]
    falls = [crossing + 27 * NS for crossing in crossings]
    approach = [start + 0.35 / slope for start in starts]
    rises = measure.delays(approach, crossings)
    assert 0.05 / (sum(rises) / len(rises)) == pytest.approx(slope, rel=1e-9)
    assert measure.delays(crossings, falls) == pytest.approx([27 * NS] * CYCLES, rel=1e-9)


@pytest.mark.parametrize("starts, ends, expected", [
    ([1.0, 3.0, 5.0], [1.5, 3.2, 5.9], [0.5, 0.2, 0.9]),
    ([1.0, 3.0, 5.0], [0.4, 1.5, 3.2, 5.9], [0.5, 0.2, 0.9]),
    ([1.0, 3.0, 5.0], [1.5, 3.2], [0.5, 0.2]),
    ([1.0, 3.0], [1.0, 3.0], [0.0, 0.0]),
])
def test_delays_known(starts, ends, expected):
    assert measure.delays(starts, ends) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("starts, ends, message", [
    ([1.0, 3.0, 5.0], [1.5, 5.9], "between the start edges at 3"),
    ([1.0, 3.0], [0.5], "no end edge after the start edge at 1"),
    ([1.0], [], "no delay from 1 start edges and 0 end edges"),
    ([], [1.0], "no delay from 0 start edges"),
    ([3.0, 1.0], [1.5, 3.5], "start edge times are not strictly increasing"),
    ([1.0, 3.0], [3.5, 1.5], "end edge times are not strictly increasing"),
    ([1.0, float("nan")], [1.5, 3.5], "start edge must be a finite number"),
])
def test_delays_bad_input_raises(starts, ends, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.delays(starts, ends)


# -----------------------------------------------------------------------------
# Band power of a noise density
# -----------------------------------------------------------------------------

DECADES = [1e3 * 10 ** (step / 4) for step in range(21)]   # 1 kHz to 100 MHz


def test_band_power_white():
    # 81.4 nV/rtHz, the 4kTR of 400 kohm at 27 C, from 2 to 20 MHz
    density = 81.4e-9 ** 2
    power = measure.band_power(DECADES, [density] * len(DECADES), 2e6, 20e6)
    assert power == pytest.approx(density * 18e6, rel=1e-12)
    assert math.sqrt(power) == pytest.approx(345.3e-6, rel=1e-3)


def test_band_power_power_laws():
    # 1/f gives the log of the band ratio, f^2 and 1/f^2 their own primitives.
    flicker = [4e-12 / point for point in DECADES]
    assert measure.band_power(DECADES, flicker, 2e3, 5e5) == pytest.approx(4e-12 * math.log(250), rel=1e-9)
    rising = [1e-30 * point ** 2 for point in DECADES]
    assert measure.band_power(DECADES, rising, 1e4, 3e4) == pytest.approx(1e-30 * (3e4 ** 3 - 1e4 ** 3) / 3, rel=1e-9)
    falling = [1e-3 / point ** 2 for point in DECADES]
    assert measure.band_power(DECADES, falling, 1e3, 1e8) == pytest.approx(1e-3 * (1 / 1e3 - 1 / 1e8), rel=1e-9)


def test_band_power_inside_one_segment_and_additive():
    # A band between two samples, and two bands that add up to their union
    frequency, density = [1e6, 1e7], [1e-14, 1e-16]
    inner = measure.band_power(frequency, density, 2e6, 3e6)
    assert inner == pytest.approx(1e-14 * 1e12 * (1 / 2e6 - 1 / 3e6), rel=1e-9)
    flicker = [4e-12 / point for point in DECADES]
    parts = measure.band_power(DECADES, flicker, 2e3, 7e4) + measure.band_power(DECADES, flicker, 7e4, 5e7)
    assert parts == pytest.approx(measure.band_power(DECADES, flicker, 2e3, 5e7), rel=1e-12)


@pytest.mark.parametrize("frequency, density, low, high, message", [
    ([1e3, 1e4], [1e-15, 1e-15], 2e4, 3e3, "empty band"),
    ([1e3, 1e4], [1e-15, 1e-15], 5e2, 5e3, "outside the data"),
    ([1e3, 1e4], [1e-15, 1e-15], 2e3, 2e4, "outside the data"),
    ([1e3, 1e4], [1e-15], 2e3, 5e3, "frequency has 2 samples, density has 1"),
    ([1e3], [1e-15], 1e3, 1e3, "needs two samples"),
    ([1e4, 1e3], [1e-15, 1e-15], 2e3, 5e3, "not strictly increasing"),
    ([1e3, 1e4], [1e-15, 0.0], 2e3, 5e3, "must be positive"),
    ([1e3, 1e4], [1e-15, -1e-15], 2e3, 5e3, "must be positive"),
    ([1e3, 1e4], [1e-15, float("nan")], 2e3, 5e3, "density must be a finite number"),
    ([1e3, 1e4], [1e-15, 1e-15], 2e3, None, "high must be a finite number"),
])
def test_band_power_bad_input_raises(frequency, density, low, high, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.band_power(frequency, density, low, high)


def test_noise_file_reading(tmp_path):
    # A noise spectrum is read with frequency as its scale, and not as a waveform.
    path = tmp_path / "noise.txt"
    path.write_text(" frequency         onoise_spectrum  \n"
                    " 1.0000000000e+05  1.0000000000e-14 \n"
                    " 1.0000000000e+06  1.0000000000e-14 \n")
    columns = measure.read_columns(path, scale="frequency")
    assert measure.band_power(columns["frequency"], columns["onoise_spectrum"], 2e5, 4e5) == pytest.approx(2e-9)
    with pytest.raises(measure.MeasureError, match="header has no time column"):
        measure.read_columns(path)
    path.write_text(path.read_text() + " 5.0000000000e+05  1.0000000000e-14 \n")
    with pytest.raises(measure.MeasureError, match=":4: frequency goes backwards"):
        measure.read_columns(path, scale="frequency")
