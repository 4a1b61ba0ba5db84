# =============================================================================
# spectra.py  Power of a noise density over a frequency band
# =============================================================================

import math

from .errors import MeasureError


def band_power(frequency, density, low, high):
    """Return the integral of a power density over [low, high].

    density is in unit squared per hertz, sampled at increasing frequencies.
    Between samples it is taken as a power of frequency, a straight line on
    log-log axes, which is exact for white and 1/f noise.
    """
    if len(frequency) != len(density):
        raise MeasureError(f"frequency has {len(frequency)} samples, density has {len(density)}")
    if len(frequency) < 2:
        raise MeasureError(f"a spectrum needs two samples, got {len(frequency)}")
    for name, value in (("low", low), ("high", high)):
        _check_number(name, value)
    for point, value in zip(frequency, density):
        _check_number("frequency", point)
        _check_number("density", value)
        if point <= 0 or value <= 0:
            raise MeasureError(f"frequency and density must be positive, got {value!r} at {point!r} Hz")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasureError("frequencies are not strictly increasing")
    if not low < high:
        raise MeasureError(f"empty band [{low:.6e}, {high:.6e}] Hz")
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(
            f"band [{low:.6e}, {high:.6e}] Hz is outside the data [{frequency[0]:.6e}, {frequency[-1]:.6e}] Hz")

    total = 0.0
    for index in range(1, len(frequency)):
        start, stop = max(frequency[index - 1], low), min(frequency[index], high)
        if start < stop:
            total += _segment(frequency[index - 1], frequency[index], density[index - 1], density[index],
                              start, stop)
    return total


def _segment(point_a, point_b, density_a, density_b, start, stop):
    """Integral over [start, stop] of the power law through (point_a, density_a) and (point_b, density_b)."""
    rise = math.log(density_b / density_a) / math.log(point_b / point_a) + 1

    # expm1 keeps the 1/f slope, where rise is 0, free of cancellation.
    def primitive(point):
        span = math.log(point / point_a)
        return span if rise == 0 else math.expm1(rise * span) / rise

    return density_a * point_a * (primitive(stop) - primitive(start))


def _check_number(name, value):
    """Reject a value that is not a finite real number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} must be a finite number, got {value!r}")
