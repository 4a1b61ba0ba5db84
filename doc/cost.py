# =============================================================================
# cost.py   Counted transient table of a signoff run, a row a bench
# =============================================================================

import glob
import os
import re
import sys


def printed(folder):
    """sim_us (None for a bench that simulates no circuit) and cpu_s that a bench run printed."""
    for log in ("post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            text = open(path).read()
            values = dict(re.findall(r"^(sim_us|cpu_s) = (\S+)$", text, re.M))
            if "cpu_s" in values:
                simulated = float(values["sim_us"]) if "sim_us" in values else None
                return simulated, float(values["cpu_s"])
    return None


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tansy"
    benches = sorted(os.path.basename(path) for path in glob.glob(os.path.join(root, "spec", "*"))
                     if os.path.isdir(path))
    if not benches:
        raise SystemExit(f"no bench folders under {root}/spec")

    rows, other, total_us, total_cpu, silent = [], [], 0.0, 0.0, []
    for bench in benches:
        runs = sorted(path for path in glob.glob(os.path.join(root, "spec", bench, "*")) if os.path.isdir(path))
        counted = [printed(run) for run in runs]
        silent += [os.path.relpath(run, root) for run, value in zip(runs, counted) if value is None]
        counted = [value for value in counted if value]
        if not counted:
            continue
        cpu = sum(value[1] for value in counted)
        if any(value[0] is None for value in counted):
            other.append((bench, len(runs), cpu / 60))
            continue
        simulated = sum(value[0] for value in counted)
        rows.append((bench, len(runs), simulated / len(counted), cpu / simulated, cpu / 60))
        total_us += simulated
        total_cpu += cpu

    print("| Bench | Runs | Simulated us a run | Transient s a simulated us | Transient minutes |")
    print("|---|---|---|---|---|")
    for bench, runs, simulated, rate, minutes in rows:
        print(f"| `{bench}` | {runs} | {simulated:.1f} | {rate:.2f} | {minutes:.1f} |")
    print(f"| all simulations | {sum(row[1] for row in rows)} | {total_us:.0f} in all | {total_cpu / total_us:.2f} | "
          f"{total_cpu / 60:.1f} |")
    for bench, runs, minutes in other:
        print(f"| `{bench}` (no circuit simulation) | {runs} | | | {minutes:.1f} |")
    if silent:
        print(f"\nRuns that printed no cost (failed or not counted): {', '.join(silent)}")


if __name__ == "__main__":
    main()
