# =============================================================================
# __main__.py  Command line frequency measurement of a wrdata file
# =============================================================================

import argparse
import sys

from .errors import MeasureError
from .timing import frequency, rising_edges
from .wrdata import column, read_columns


def main(arguments=None):
    """Print the frequency and whole-period count of one signal, return the exit code."""
    parser = argparse.ArgumentParser(
        prog="python3 -m tansy_measure",
        description="Measure the frequency of one signal in an ngspice wrdata file.")
    parser.add_argument("file", help="wrdata file with a time column")
    parser.add_argument("--signal", required=True, help="column name, for example v(clk)")
    parser.add_argument("--level", required=True, type=float, help="crossing level in the unit of the signal")
    parser.add_argument("--start", type=float, help="window start in seconds")
    parser.add_argument("--stop", type=float, help="window stop in seconds")
    parser.add_argument("--min-periods", type=int, default=1, help="fewest whole periods accepted")
    parser.add_argument("--hysteresis", type=float, help="band width around the level")
    options = parser.parse_args(arguments)

    try:
        columns = read_columns(options.file)
        time = columns["time"]
        values = column(columns, options.signal)
        measured = frequency(time, values, options.level, options.start, options.stop,
                             options.min_periods, options.hysteresis)
        edges = rising_edges(time, values, options.level, options.start, options.stop,
                             options.hysteresis)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"f_mhz = {measured / 1e6:.6f}")
    print(f"periods = {len(edges) - 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
