# =============================================================================
# run_deck.py   A bench deck under signoff, run again after a solver stall
# =============================================================================

import os
import re
import subprocess
import sys

from bench_io import ROOT, hold_scale, run_dir

STALL = "imestep too small"

# A stall is a Newton solution that turns into NaN at an edge that a long
# step runs through (design notes 2.7 and 2.14). Each rerun takes another
# sequence of steps, with a tighter reltol or a shorter largest step, and
# is no less accurate than the setting that make accuracy checks.
RERUNS = (("reltol=0.9e-4", "2n"), ("", "1n"), ("reltol=0.8e-4", "1n"))


def stepped(body, step):
    """The deck's body with the largest step of every transient set to step."""
    return re.sub(r"^(\s*)tran (\S+) (\S+) 0 \2$", rf"\1tran {step} \3 0 {step}", body, flags=re.M)


def stall_time(log):
    """The time point at which ngspice gave up, from its log."""
    found = re.search(STALL + r".*?time = (\S+?),", log)
    return found.group(1) if found else "an unknown time"


def environment(name):
    """A variable that signoff must have set."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set")
    return value


def run(folder, text, log):
    """Write and run one deck; return ngspice's exit code and its log."""
    deck = log.replace(".log", ".sp")
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, log), "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    return result.returncode, open(os.path.join(folder, log)).read()


def simulate(name, head, body, stem="run", reruns=RERUNS):
    """Run a deck in the run folder; after a stall, run it again with each setting of reruns in turn.

    head holds the title line and the includes, body the rest of the deck.
    Each stalled log is kept as STEM_stallN.log for the cost count. Returns
    the number of reruns; fails when the last one stalls too.
    """
    folder = run_dir()
    ladder, reruns = reruns, 0
    code, log = run(folder, head + body, f"{stem}.log")
    while STALL in log and reruns < len(ladder):
        option, step = ladder[reruns]
        reruns += 1
        kept = f"{stem}_stall{reruns}.log"
        print(f"{name} stalled at {stall_time(log)} s (log kept as {kept}); run again with "
              f"{option + ', ' if option else ''}largest step {step}")
        os.replace(os.path.join(folder, f"{stem}.log"), os.path.join(folder, kept))
        for stale in os.listdir(folder):
            if stale.endswith(".txt"):
                os.remove(os.path.join(folder, stale))
        extra = f".option {option}\n" if option else ""
        code, log = run(folder, head + extra + stepped(body, step), f"{stem}.log")
    if STALL in log:
        raise SystemExit(f"{name} stalled at {stall_time(log)} s in its last attempt, after {reruns} reruns")
    if code != 0 or "rror" in log:
        sys.stdout.write(log[-3000:])
        raise SystemExit(f"ngspice failed on {name} (exit code {code}) after {reruns} reruns")
    print(f"stall_reruns = {reruns}")
    sys.stdout.flush()
    return reruns


def main():
    bench = sys.argv[1]
    loads = [arg for arg in sys.argv[2:] if "=" not in arg]
    params = [arg for arg in sys.argv[2:] if "=" in arg]
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        title, _, body = handle.read().replace("$ROOT", ROOT).partition("\n")
    includes = (f".include {environment('SIGNOFF_HEADER')}\n.include {environment('SIGNOFF_NETLIST')}\n"
                f".param hold_scale = {hold_scale()}\n")

    # A block signed off on its own gets its next stage from the bench.
    for load in loads:
        path = os.path.join(ROOT, load)
        if not os.path.isfile(path):
            raise SystemExit(f"no load netlist {load}")
        includes += f".include {path}\n"

    # Parameters given on the command line come after the deck's own, so
    # they win.
    if params:
        body, end, rest = body.rpartition("\n.end")
        if not end:
            raise SystemExit(f"{bench}.sp has no .end line")
        body = body + "".join(f"\n.param {param}" for param in params) + end + rest

    simulate(f"{bench}.sp", f"{title}\n{includes}", body)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", f"{bench}.py"), *params])
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
