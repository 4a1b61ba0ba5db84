# =============================================================================
# pulses.py  Pulses of a node against a fraction of a moving supply
# =============================================================================

import bisect

from .errors import MeasureError
from .timing import HYSTERESIS_FRACTION, _check_number, _check_trace, _value_after, _value_before, _window


def pulses(time, values, supply, start=None, stop=None, fraction=0.5, hysteresis=None):
    """Return (rise, fall) of each pulse of values above fraction times the supply inside [start, stop].

    The level follows the supply sample by sample, so a node that rises
    with a ramping supply is judged against the supply of that moment. A
    pulse starts when the node goes from below a band around the level to
    above it, and ends when it goes below the band again. The band is
    hysteresis wide (in the unit of the signal) and defaults to 10 % of the
    highest supply in the window. Each time is the last crossing of the
    level itself on the way across the band. A node already above the band
    at start gives a pulse that rises at start, and a pulse still high at
    stop has None as its fall.
    """
    _check_trace(time, values)
    if not isinstance(supply, (list, tuple)):
        raise MeasureError(f"supply must be a waveform, got {type(supply).__name__}")
    if len(supply) != len(time):
        raise MeasureError(f"time has {len(time)} samples, supply has {len(supply)}")
    _check_trace(time, supply)
    _check_number("fraction", fraction)
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction must lie between 0 and 1, got {fraction}")
    start, stop = _window(time, start, stop)

    # samples inside the window, with interpolated ends
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    moments = [start, *time[first:last], stop]
    node = [_value_after(time, values, start), *values[first:last], _value_before(time, values, stop)]
    rail = [_value_after(time, supply, start), *supply[first:last], _value_before(time, supply, stop)]
    if max(rail) <= 0:
        raise MeasureError("the supply never rises above 0 in the window")

    if hysteresis is None:
        hysteresis = HYSTERESIS_FRACTION * max(rail)
    _check_number("hysteresis", hysteresis)
    if hysteresis < 0:
        raise MeasureError(f"hysteresis must not be negative, got {hysteresis}")

    # distance above the level; linear between samples, as both traces are
    above = [value - fraction * level for value, level in zip(node, rail)]
    band = hysteresis / 2

    found = []
    high = above[0] > band
    rise = start if high else None
    candidate = None
    for index in range(1, len(above)):
        before, now = above[index - 1], above[index]
        if not high:
            if before <= 0 < now:
                candidate = _zero_time(moments, above, index)
            if now < -band:
                candidate = None
            elif now > band:
                rise = start if candidate is None else candidate
                high, candidate = True, None
        else:
            if before >= 0 > now:
                candidate = _zero_time(moments, above, index)
            if now > band:
                candidate = None
            elif now < -band:
                found.append((rise, candidate))
                high, candidate = False, None
    if high:
        found.append((rise, None))
    return found


def refires(found):
    """Return the number of pulses after the first in a list from pulses()."""
    if not isinstance(found, (list, tuple)):
        raise MeasureError(f"pulses must be a list, got {type(found).__name__}")
    return max(len(found) - 1, 0)


def _zero_time(moments, above, index):
    """Return the time where the segment ending at index crosses zero."""
    time_a, time_b = moments[index - 1], moments[index]
    value_a, value_b = above[index - 1], above[index]
    if time_b == time_a:
        return time_b
    return time_a + (0 - value_a) * (time_b - time_a) / (value_b - value_a)
