# =============================================================================
# compare.py   Frequency and CPU of integration settings against a reference
# =============================================================================

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import tansy_measure as measure  # noqa: E402

STALL = "timestep too small"
RUSAGE = {
    "cpu": r"Transient analysis time = ([0-9.eE+-]+)",
    "points": r"Transient timepoints = ([0-9]+)",
    "iterations": r"Transient iterations = ([0-9]+)",
}


class RunError(Exception):
    """A run that gives no usable figure."""


def read_run(folder, setting, code, start, stop, supply):
    """Frequency, CPU seconds, time points and iterations of one run."""
    base = os.path.join(folder, setting, f"code{code}")
    try:
        status = open(base + ".rc").read().strip()
        log = open(base + ".log", errors="replace").read()
    except OSError as error:
        raise RunError(f"{setting} code {code}: {error}")
    stalls = [line.strip() for line in log.splitlines() if STALL in line.lower()]
    if stalls:
        raise RunError(f"{setting} code {code}: {stalls[0]}")
    if status != "0":
        raise RunError(f"{setting} code {code}: ngspice exit status {status}")

    # rusage figures
    figures = {}
    for name, pattern in RUSAGE.items():
        found = re.findall(pattern, log)
        if not found:
            raise RunError(f"{setting} code {code}: no '{pattern.split(' =')[0]}' in the log")
        figures[name] = float(found[-1])

    # Frequency over whole periods after start-up
    try:
        columns = measure.read_columns(base + ".txt")
        time, clk = columns["time"], measure.column(columns, "v(clk)")
        if time[-1] < stop * (1 - 1e-6):
            raise RunError(f"{setting} code {code}: transient ended at {time[-1]:.4e} s, not {stop:.4e} s")
        figures["frequency"] = measure.frequency(time, clk, supply / 2, start=start, min_periods=5)
    except measure.MeasureError as error:
        raise RunError(f"{setting} code {code}: {error}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("reference")
    parser.add_argument("settings", nargs="+")
    parser.add_argument("--codes", default="0 16 31")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--supply", type=float, required=True)
    parser.add_argument("--tolerance-pct", type=float, required=True)
    arguments = parser.parse_args()
    codes = [int(code) for code in arguments.codes.split()]
    span_us = arguments.stop * 1e6

    # Reference runs
    failures = []
    reference = {}
    for code in codes:
        try:
            reference[code] = read_run(arguments.folder, arguments.reference, code,
                                       arguments.start, arguments.stop, arguments.supply)
        except RunError as error:
            failures.append(str(error))
    if failures:
        print("\n".join(failures))
        sys.exit("reference runs unusable")

    # Settings under test
    print(f"{'setting':<22} {'code':>4} {'f_ref_mhz':>10} {'f_mhz':>10} {'error_pct':>9} "
          f"{'cpu_s_per_us':>12} {'ref_cpu_s_per_us':>16} {'points':>7} {'iterations':>10}")
    summary = []
    for setting in arguments.settings:
        worst, cpu, complete = 0.0, 0.0, True
        for code in codes:
            try:
                run = read_run(arguments.folder, setting, code, arguments.start, arguments.stop, arguments.supply)
            except RunError as error:
                failures.append(str(error))
                print(f"{setting:<22} {code:>4} {'run failed':>21}")
                complete = False
                continue
            error_pct = (run["frequency"] / reference[code]["frequency"] - 1) * 100
            worst = max(worst, abs(error_pct))
            cpu += run["cpu"] / span_us / len(codes)
            print(f"{setting:<22} {code:>4} {reference[code]['frequency'] / 1e6:>10.5f} "
                  f"{run['frequency'] / 1e6:>10.5f} {error_pct:>9.3f} {run['cpu'] / span_us:>12.2f} "
                  f"{reference[code]['cpu'] / span_us:>16.2f} {run['points']:>7.0f} {run['iterations']:>10.0f}")
            if abs(error_pct) > arguments.tolerance_pct:
                failures.append(f"{setting} code {code}: {error_pct:+.3f}% against the reference, "
                                f"limit {arguments.tolerance_pct}%")
        summary.append((setting, worst if complete else None, cpu if complete else None))

    # Summary
    print()
    print(f"{'setting':<22} {'worst_error_pct':>15} {'mean_cpu_s_per_us':>17}")
    for setting, worst, cpu in summary:
        if worst is None:
            print(f"{setting:<22} {'failed':>15}")
        else:
            print(f"{setting:<22} {worst:>15.3f} {cpu:>17.2f}")
    if failures:
        print()
        print("\n".join(failures), flush=True)
        sys.exit(f"{len(failures)} failures")


if __name__ == "__main__":
    main()
