# =============================================================================
# spice_run.py   ngspice runs of the command benches, with one retry
# =============================================================================

import os
import subprocess
import sys

from bench_io import ROOT, report, run_dir

STALL = "Timestep too small"


def environment(name):
    """A variable that signoff must have set."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set")
    return value


def simulate(name, text):
    """Run one deck in the run folder, and again with trapezoidal integration on a stall.

    ngspice stops now and then with 'timestep too small' at a latch event, at
    a point that any change of option moves. Backward Euler stalled least,
    and the trapezoidal run of the same deck is taken when it does. The
    bench prints which one it took.
    """
    folder = run_dir()
    includes = f".include {environment('SIGNOFF_HEADER')}\n.include {environment('SIGNOFF_NETLIST')}\n"
    title, _, body = text.replace("$ROOT", ROOT).partition("\n")

    for attempt, extra in enumerate(("", ".option method=trap\n")):
        # a stalled run leaves partial waveforms, which the rerun must not inherit
        for stale in os.listdir(folder):
            if stale.endswith(".txt"):
                os.remove(os.path.join(folder, stale))
        deck = f"{name}_{attempt}.sp"
        with open(os.path.join(folder, deck), "w") as handle:
            handle.write(f"{title}\n{includes}{extra}{body}")
        log = os.path.join(folder, f"{name}_{attempt}.log")
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text_log = open(log).read()
        if STALL in text_log and attempt == 0:
            continue
        if result.returncode != 0 or "rror" in text_log or STALL in text_log:
            sys.stdout.write(text_log[-3000:])
            raise SystemExit(f"ngspice failed on {deck} (exit code {result.returncode})")
        report("trapezoidal_rerun", attempt, 0)
        return


def main():
    """Run the deck of one bench, then its script on the results."""
    bench = sys.argv[1]
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        simulate(bench, handle.read())
    sys.stdout.flush()
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", f"{bench}.py")])
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
