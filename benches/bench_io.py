# =============================================================================
# bench_io.py   Shared reading and printing for the bench scripts
# =============================================================================

import os
import re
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


def reference():
    """Bench reference current of the current corner."""
    value = os.environ.get("SIGNOFF_IREF")
    if value is None:
        raise SystemExit("SIGNOFF_IREF is not set")
    return float(value)


# Hold of a code against the slow corner's. At 1.2 V and 27 C the codes of
# the extracted core run 17% faster at typical and 37% faster at fast than
# at slow, so these holds stay 2.2 periods of the slowest code of a group.
# The period follows the passives more than the MOS, so a crossing takes the
# longer of its process's and its passives' holds, and any other process
# keeps the slow corner's.
HOLD_SCALE          = {"ss": 1.0, "tt": 0.87, "ff": 0.76}
HOLD_SCALE_PASSIVES = {"wcs": 1.0, "typ": 0.87, "bcs": 0.76}


def passives(header):
    """Corner of the rppd models in a signoff header file."""
    with open(header) as handle:
        found = re.search(r"cornerRES\.lib\s+res_([a-z]+)", handle.read())
    if not found:
        raise SystemExit(f"no rppd corner in {header}")
    return found.group(1)


def hold_scale():
    """Hold of a code at the current corner against the slow corner's."""
    process = os.environ.get("SIGNOFF_PROCESS")
    header = os.environ.get("SIGNOFF_HEADER")
    if process is None or header is None:
        raise SystemExit("SIGNOFF_PROCESS or SIGNOFF_HEADER is not set")
    corner = passives(header)
    if corner not in HOLD_SCALE_PASSIVES:
        raise SystemExit(f"no hold for rppd corner {corner} in {header}")
    return max(HOLD_SCALE.get(process, 1.0), HOLD_SCALE_PASSIVES[corner])


def report_ibias(currents):
    """Print the sink current farthest from the corner's reference."""
    if not currents:
        raise SystemExit("no sink current was measured")
    worst = max(currents, key=lambda current: abs(current / reference() - 1))
    report("ibias_ua", worst * 1e6, 4)
    report("ibias_error_pct", (worst / reference() - 1) * 100, 3)


SPANS = {}


def waveform(name, *signals):
    """Time and the named signals of one wrdata file in the run folder."""
    columns = measure.read_columns(os.path.join(run_dir(), name))
    time = columns["time"]
    SPANS[name] = time[-1] - time[0]
    return [time] + [measure.column(columns, signal) for signal in signals]


def cpu_seconds(log="run.log"):
    """CPU seconds of every transient in the deck's log and in those of stalled runs.

    The deck runs 'rusage trantime' after each transient and a reset before
    the next, so each line counts one transient only.
    """
    path = os.path.join(run_dir(), log)
    if not os.path.isfile(path):
        raise SystemExit(f"no ngspice log at {path}")
    stem = log[:-len(".log")]
    stalled = sorted(name for name in os.listdir(run_dir()) if re.fullmatch(re.escape(stem) + r"_stall\d+\.log", name))
    times = []
    for name in [log] + stalled:
        found = re.findall(r"^Transient analysis time = (\S+)", open(os.path.join(run_dir(), name)).read(), re.M)
        if name == log and not found:
            raise SystemExit(f"no transient analysis time in {path}")
        times += [float(value) for value in found]
    return sum(times)


def report_cost(log="run.log"):
    """Print the simulated time of the waveforms read and the CPU time it took."""
    if not SPANS:
        raise SystemExit("no waveform was read, so the simulated time is unknown")
    simulated = sum(SPANS.values()) * 1e6
    cpu = cpu_seconds(log)
    report("sim_us", simulated, 2)
    report("cpu_s", cpu, 1)
    report("cpu_s_per_us", cpu / simulated, 3)


def report(name, value, digits=4):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.{digits}f}")
