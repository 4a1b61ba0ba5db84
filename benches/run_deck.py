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
# sequence of steps. The first keeps every transient's own largest step with
# reltol = 0.9e-4, the second halves it at the configured reltol and the
# third halves it with reltol = 0.8e-4. Steps are given as fractions of each
# transient's own, so that a deck at 1 ns is never rerun at 2 ns.
RERUNS = (("reltol=0.9e-4", 1.0), ("", 0.5), ("reltol=0.8e-4", 0.5))

# ngspice scale factors
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

TRAN = re.compile(r"^[ \t]*\.?tran\b.*$", re.I | re.M)
STEPS = re.compile(r"^([ \t]*)tran[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", re.I)
VALUE = re.compile(r"^(\d+\.?\d*(?:e[-+]?\d+)?)([fpnum]?)$", re.I)


def seconds(value):
    """A time written as a plain number with an optional scale factor."""
    found = VALUE.match(value)
    if not found:
        return None
    return float(found.group(1)) * SCALES[found.group(2).lower()]


def transients(body):
    """TSTEP and TMAX of every transient in a deck's body, in seconds.

    Every line that starts a transient must read 'tran TSTEP TSTOP TSTART
    TMAX' with numbers for both steps, because a rerun can't shorten a step
    that it can't read.
    """
    found = []
    for line in TRAN.findall(body):
        parts = STEPS.match(line)
        steps = (seconds(parts.group(2)), seconds(parts.group(5))) if parts else (None, None)
        if None in steps or 0 in steps:
            raise SystemExit(f"a rerun can't set the steps of {line.strip()!r}")
        found.append(steps)
    if not found:
        raise SystemExit("the deck has no transient whose steps a rerun can set")
    return found


def scaled(value, fraction):
    """value, a time as written in the deck, times fraction in the same unit."""
    number, scale = VALUE.match(value).groups()
    return f"{float(number) * fraction:g}{scale}"


def stepped(body, fraction):
    """The deck's body with TSTEP and TMAX of every transient times fraction."""
    if not 0 < fraction <= 1:
        raise SystemExit(f"a rerun may not lengthen a step (fraction {fraction})")
    transients(body)

    def shorten(found):
        indent, step, stop, start, most = found.groups()
        return f"{indent}tran {scaled(step, fraction)} {stop} {start} {scaled(most, fraction)}"

    return TRAN.sub(lambda line: STEPS.sub(shorten, line.group(0)), body)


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
    transients(body)
    ladder, reruns = reruns, 0
    code, log = run(folder, head + body, f"{stem}.log")
    while STALL in log and reruns < len(ladder):
        option, fraction = ladder[reruns]
        reruns += 1
        rerun = stepped(body, fraction)
        largest = sorted({most for _, most in transients(rerun)})
        kept = f"{stem}_stall{reruns}.log"
        print(f"{name} stalled at {stall_time(log)} s (log kept as {kept}); run again with "
              f"{option + ', ' if option else ''}largest step "
              + ", ".join(f"{most * 1e9:g} ns" for most in largest))
        os.replace(os.path.join(folder, f"{stem}.log"), os.path.join(folder, kept))
        for stale in os.listdir(folder):
            if stale.endswith(".txt"):
                os.remove(os.path.join(folder, stale))
        extra = f".option {option}\n" if option else ""
        code, log = run(folder, head + extra + rerun, f"{stem}.log")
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
