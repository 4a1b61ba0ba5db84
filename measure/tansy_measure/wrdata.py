# =============================================================================
# wrdata.py  Reader for ngspice wrdata waveform files
# =============================================================================

import math
import re

from .errors import MeasureError

NUMBER    = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NONFINITE = {"nan", "inf", "infinity"}
PROBE     = re.compile(r"([vi])\((.+)\)")


# -----------------------------------------------------------------------------
# File reading
# -----------------------------------------------------------------------------

def read_columns(path, scale="time"):
    """Read a wrdata file into a dict of lowercase column name to values.

    scale names the first column, which must not go backwards: time for a
    transient, frequency for an AC or noise analysis.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read file ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text file") from error

    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: file is empty")

    # header
    number, names = rows[0]
    names = [name.lower() for name in names]
    if NUMBER.fullmatch(names[0]) or names[0].lstrip("+-") in NONFINITE:
        raise MeasureError(f"{path}:{number}: no header line, the first line holds numbers")
    if names[0] != scale:
        where = f"{scale} must be the first column" if scale in names else f"header has no {scale} column"
        raise MeasureError(f"{path}:{number}: {where}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}:{number}: duplicate column {', '.join(repeated)}")
    if len(rows) == 1:
        raise MeasureError(f"{path}: no data rows after the header")

    # data rows
    columns = {name: [] for name in names}
    lists = list(columns.values())
    previous = None
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: expected {len(names)} fields, found {len(fields)}")
        for field, values in zip(fields, lists):
            values.append(_parse(field, path, number))

        # Equal times are accepted because ngspice can write a breakpoint twice.
        point = lists[0][-1]
        if previous is not None and point < previous:
            raise MeasureError(f"{path}:{number}: {scale} goes backwards ({point:.8e} after {previous:.8e})")
        previous = point

    return columns


def _parse(field, path, number):
    """Convert one field to a finite float or raise with the file position."""
    if NUMBER.fullmatch(field):
        value = float(field)
        if math.isfinite(value):
            return value
        raise MeasureError(f"{path}:{number}: value out of range '{field}'")
    if field.lower().lstrip("+-") in NONFINITE:
        raise MeasureError(f"{path}:{number}: non-finite value '{field}'")
    raise MeasureError(f"{path}:{number}: non-numeric field '{field}'")


# -----------------------------------------------------------------------------
# Column lookup
# -----------------------------------------------------------------------------

def column(columns, name):
    """Return a column by name, matching v(x) to x and i(x) to x#branch."""
    key = name.lower()
    if key in columns:
        return columns[key]
    for found in columns:
        if _canonical(found) == _canonical(key):
            return columns[found]
    raise MeasureError(f"no column '{name}' (columns: {', '.join(columns)})")


def _canonical(name):
    """Reduce a probe name to the bare vector name that ngspice may also write."""
    match = PROBE.fullmatch(name)
    if match is None:
        return name
    kind, node = match.groups()
    return node if kind == "v" else node + "#branch"
