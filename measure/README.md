# TANSY waveform measurements

## 1 Design

The `tansy_measure` package reads the waveform files written by the oscillator testbenches and finds edge times, periods, delays, frequencies, window averages, pulses against a moving supply and the power of a noise density over a band. Every bench post-processing script imports it, so edges and periods are found in one place only. It uses the Python 3.11 standard library and nothing else.

A bench writes its waveforms with `wrdata` after `set wr_singlescale` and `set wr_vecnames`. The first line holds the column names and every further line holds one time point, with the time first. A noise or AC spectrum is read the same way with frequency as its first column. Names are folded to lower case. A lookup by name accepts either form that ngspice writes, so `clk` finds `v(clk)` and `i(vdd)` finds `vdd#branch`.

## 2 Functions

The package exports the functions below. Times are in seconds, and levels are in the unit of the signal.

| Function | Returns |
| --- | --- |
| `read_columns(path, scale="time")` | dict of column name to list of floats, `scale` naming the first column |
| `column(columns, name)` | values of one column, found by either name form |
| `crossings(time, values, level, edge, hysteresis=None)` | interpolated times of `"rise"` or `"fall"` crossings |
| `rising_edges(time, values, level, start=None, stop=None, hysteresis=None)` | rising crossings inside the window |
| `periods(edges)` | differences of consecutive edge times |
| `delays(starts, ends)` | time from each start edge to the first end edge at or after it |
| `frequency(time, values, level, start=None, stop=None, min_periods=1, hysteresis=None)` | whole periods between the first and last rising edge, divided by the time between them |
| `last_period(time, values, level, start, stop, hysteresis=None)` | last rising-to-rising period inside the window |
| `worst_deviation(periods, reference)` | `(index, deviation)` of the period farthest from `reference`, as a signed fraction |
| `mean_between(time, values, start, stop)` | trapezoid time average, interpolated at both ends |
| `value_at(time, values, moment)` | value at one moment, interpolated linearly |
| `pulses(time, values, supply, start=None, stop=None, fraction=0.5, hysteresis=None)` | `(rise, fall)` of each pulse above `fraction` times the supply of each moment inside the window, `fall` `None` for a pulse still high at `stop` |
| `refires(pulses)` | number of pulses after the first |
| `band_power(frequency, density, low, high)` | integral of a power density (unit² per Hz) from `low` to `high` |

A window given as `None` extends to that end of the data. Edges that lie exactly on a window limit are inside the window.

## 3 Edge detection

An edge is counted when the signal passes from below a band around the level to above it (or the reverse for a falling edge). The band is `hysteresis` wide and centred on the level. It defaults to 10 % of the peak-to-peak swing of the waveform, and `hysteresis=0.0` gives a bare level crossing. The edge time is the last crossing of the level itself before the signal leaves the band, interpolated linearly between samples. Chatter inside the band is therefore counted once, and a signal that only touches the level gives no edge.

A pulse is found the same way against a level that moves with the supply: `supply` is a waveform on the same time base as the signal, and the level at each sample is `fraction` times the supply there, so a node that rises with a supply ramp is judged against the supply of that moment rather than the final one. The band is `hysteresis` wide in the unit of the signal and defaults to 10 % of the highest supply in the window. A signal already above the band at the window start gives a pulse that rises at the start.

The worst deviation does not depend on the order of the periods. Two deviations of equal magnitude go to the longer period, and the index points to the first occurrence of the worst value.

A delay pairs each start edge with the first end edge at or after it, and that end edge must come before the next start edge. A last start edge with no end edge after it is left out, because the data ends first.

## 4 Band power

`band_power` takes the density between two samples as a power of frequency, a straight line on log-log axes, and integrates it in closed form. White and 1/f noise are therefore integrated exactly, and a band edge may fall between samples. The band must lie inside the sampled frequencies.

## 5 Errors

Every failure raises `MeasureError`, a subclass of `ValueError`. File errors name the file and the line. The reader rejects the following inputs:

- a missing, unreadable or empty file
- a first line that holds numbers instead of names
- a header whose first column is not `time` (or the `scale` given), or with a repeated name
- a header without data rows
- a row with the wrong number of fields
- a field that is not a number, or that is NaN, infinite or out of range
- a time (or frequency) that goes backwards

A repeated time is accepted, because ngspice can write a breakpoint twice. A step at such a point gives a crossing at that time.

The measurements fail on a window that is empty or extends beyond the data, on a window without a rising edge, and on fewer whole periods than `min_periods`. `pulses` also fails on a supply that is not a waveform of the same length, holds a value that is not finite or never rises above 0 in the window, and on a fraction outside 0 to 1. `delays` fails on edge lists that are not strictly increasing, on a start edge with no end edge before the next one, and when no delay is left. `band_power` fails on a band that is empty or extends beyond the data, on frequencies that are not strictly increasing, and on a density that is not positive.

## 6 Command line

The package runs as a program with `measure` on the Python path.

```
PYTHONPATH=measure python3 -m tansy_measure FILE --signal NAME --level V \
    [--start S] [--stop S] [--min-periods N] [--hysteresis V]
```

It prints two lines, for example `f_mhz = 2.000000` and `periods = 9`. On any failure it prints the error on standard error and exits with status 1 (status 2 for bad arguments).

## 7 Verification

The tests run from the repository root with `python3 -m pytest -q tests/test_measure.py`. Their input files are kept in `tests/cases/measure`.
