# =============================================================================
# bench_io.py   Shared reading and printing for the bench scripts
# =============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import tansy_measure as measure  # noqa: E402


def run_dir():
    """Folder of the current run, from signoff."""
    path = os.environ.get("SIGNOFF_DIR")
    if not path or not os.path.isdir(path):
        raise SystemExit(f"SIGNOFF_DIR is not a folder: {path!r}")
    return path


def supply():
    """Supply voltage of the current corner."""
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SystemExit("SIGNOFF_VDD is not set")
    return float(value)


def waveform(name, *signals):
    """Time and the named signals of one wrdata file in the run folder."""
    columns = measure.read_columns(os.path.join(run_dir(), name))
    return [columns["time"]] + [measure.column(columns, signal) for signal in signals]


def report(name, value, digits=4):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.{digits}f}")
