# =============================================================================
# timing.py  Edges, periods, frequency and window averages
# =============================================================================

import bisect
import math

from .errors import MeasureError

HYSTERESIS_FRACTION = 0.1   # default band, fraction of the peak-to-peak swing


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossings(time, values, level, edge, hysteresis=None):
    """Return the interpolated times where the signal crosses level on the given edge."""
    _check_trace(time, values)
    _check_number("level", level)
    if edge == "rise":
        signal, threshold = values, level
    elif edge == "fall":
        signal, threshold = [-value for value in values], -level
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # band around the level
    if hysteresis is None:
        hysteresis = HYSTERESIS_FRACTION * (max(values) - min(values))
    _check_number("hysteresis", hysteresis)
    if hysteresis < 0:
        raise MeasureError(f"hysteresis must not be negative, got {hysteresis}")
    low = threshold - hysteresis / 2
    high = threshold + hysteresis / 2

    # An edge is counted once the signal goes from below the band to above it.
    # Its time is the last crossing of the level on the way, so chatter inside
    # the band neither adds edges nor moves the edge off the level.
    edges = []
    armed = False
    candidate = None
    for index, value in enumerate(signal):
        if index and signal[index - 1] <= threshold < value:
            candidate = _interpolate_time(time, signal, index, threshold)
        if value < low:
            armed = True
            candidate = None
        elif armed and value > high:
            edges.append(candidate)
            armed = False

    return edges


def rising_edges(time, values, level, start=None, stop=None, hysteresis=None):
    """Return the rising edges that fall inside [start, stop]."""
    edges = crossings(time, values, level, "rise", hysteresis)
    start, stop = _window(time, start, stop)
    return [edge for edge in edges if start <= edge <= stop]


# -----------------------------------------------------------------------------
# Periods and frequency
# -----------------------------------------------------------------------------

def periods(edges):
    """Return the differences between consecutive edge times."""
    if len(edges) < 2:
        raise MeasureError(f"a period needs two edges, got {len(edges)}")
    result = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if min(result) <= 0:
        raise MeasureError("edge times are not strictly increasing")
    return result


def frequency(time, values, level, start=None, stop=None, min_periods=1, hysteresis=None):
    """Return the mean frequency over the whole rising-edge periods inside the window."""
    if isinstance(min_periods, bool) or not isinstance(min_periods, int) or min_periods < 1:
        raise MeasureError(f"min_periods must be a positive integer, got {min_periods!r}")
    edges = rising_edges(time, values, level, start, stop, hysteresis)
    if not edges:
        raise MeasureError(_no_edge_message(time, level, start, stop))
    count = len(edges) - 1
    if count < min_periods:
        raise MeasureError(f"{count} whole periods in the window, {min_periods} needed")
    return count / (edges[-1] - edges[0])


def last_period(time, values, level, start, stop, hysteresis=None):
    """Return the last whole period between rising edges inside the window."""
    edges = rising_edges(time, values, level, start, stop, hysteresis)
    if not edges:
        raise MeasureError(_no_edge_message(time, level, start, stop))
    if len(edges) < 2:
        raise MeasureError("one rising edge in the window, no whole period")
    return edges[-1] - edges[-2]


def delays(starts, ends):
    """Return the time from each start edge to the first end edge at or after it.

    Both lists hold edge times in increasing order. An end edge must come
    before the next start edge. A last start edge after the last end edge is
    left out, because the data ends before its end edge.
    """
    for name, edges in (("start", starts), ("end", ends)):
        for edge in edges:
            _check_number(f"{name} edge", edge)
        if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
            raise MeasureError(f"{name} edge times are not strictly increasing")

    result = []
    for index, start in enumerate(starts):
        position = bisect.bisect_left(ends, start)
        if position == len(ends):
            if index == len(starts) - 1:
                break
            raise MeasureError(f"no end edge after the start edge at {start:.6e} s")
        end = ends[position]
        if index + 1 < len(starts) and end >= starts[index + 1]:
            raise MeasureError(f"no end edge between the start edges at {start:.6e} s and {starts[index + 1]:.6e} s")
        result.append(end - start)
    if not result:
        raise MeasureError(f"no delay from {len(starts)} start edges and {len(ends)} end edges")
    return result


def worst_deviation(periods, reference):
    """Return (index, signed fraction) of the period farthest from reference."""
    _check_number("reference", reference)
    if reference <= 0:
        raise MeasureError(f"reference period must be positive, got {reference}")
    if not periods:
        raise MeasureError("no periods to compare")
    for period in periods:
        _check_number("period", period)
    deviations = [(period - reference) / reference for period in periods]

    # Equal magnitudes go to the longer period so that the order never matters.
    worst = max(deviations, key=lambda deviation: (abs(deviation), deviation))
    return deviations.index(worst), worst


def value_at(time, values, moment):
    """Return the waveform's value at moment, interpolated linearly."""
    _check_trace(time, values)
    _check_number("moment", moment)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"moment {moment:.6e} s is outside the data [{time[0]:.6e}, {time[-1]:.6e}] s")
    if moment == time[0]:
        return values[0]
    return _value_before(time, values, moment)


# -----------------------------------------------------------------------------
# Window average
# -----------------------------------------------------------------------------

def mean_between(time, values, start, stop):
    """Return the trapezoid time average of a waveform over [start, stop]."""
    _check_trace(time, values)
    start, stop = _window(time, start, stop)

    # The start value is taken after a repeated time point and the stop value
    # before it, so a step at either end stays outside the window.
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points = [(start, _value_after(time, values, start))]
    points += zip(time[first:last], values[first:last])
    points.append((stop, _value_before(time, values, stop)))

    # trapezoid sum
    area = 0.0
    for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
        area += (time_b - time_a) * (value_a + value_b) / 2
    return area / (stop - start)


# -----------------------------------------------------------------------------
# Checks and interpolation
# -----------------------------------------------------------------------------

def _check_number(name, value):
    """Reject a value that is not a finite real number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} must be a finite number, got {value!r}")


def _check_trace(time, values):
    """Reject a time and value pair that is not a usable waveform."""
    if len(time) != len(values):
        raise MeasureError(f"time has {len(time)} samples, values has {len(values)}")
    if len(time) < 2:
        raise MeasureError(f"a waveform needs two samples, got {len(time)}")
    for sample in (*time, *values):
        _check_number("sample", sample)
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise MeasureError(f"time goes backwards at sample {index}")
    if time[-1] <= time[0]:
        raise MeasureError("waveform spans no time")


def _window(time, start, stop):
    """Fill in an open window from the data and check that it lies inside it."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    _check_number("start", start)
    _check_number("stop", stop)
    if start >= stop:
        raise MeasureError(f"empty window [{start:.6e}, {stop:.6e}] s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window [{start:.6e}, {stop:.6e}] s is outside the data [{time[0]:.6e}, {time[-1]:.6e}] s")
    return start, stop


def _no_edge_message(time, level, start, stop):
    """Describe a window without rising edges."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    return f"no rising edge through {level} in the window [{start:.6e}, {stop:.6e}] s"


def _interpolate_time(time, signal, index, threshold):
    """Return the time where the segment ending at index reaches threshold."""
    time_a, time_b = time[index - 1], time[index]
    value_a, value_b = signal[index - 1], signal[index]
    return time_a + (threshold - value_a) * (time_b - time_a) / (value_b - value_a)


def _value_after(time, values, moment):
    """Interpolate at moment, taking the later sample of a repeated time."""
    index = bisect.bisect_right(time, moment)
    return _interpolate_value(time, values, index, moment)


def _value_before(time, values, moment):
    """Interpolate at moment, taking the earlier sample of a repeated time."""
    index = bisect.bisect_left(time, moment)
    return _interpolate_value(time, values, index, moment)


def _interpolate_value(time, values, index, moment):
    """Return the value at moment on the segment ending at index."""
    time_a, time_b = time[index - 1], time[index]
    value_a, value_b = values[index - 1], values[index]
    return value_a + (value_b - value_a) * (moment - time_a) / (time_b - time_a)
