# =============================================================================
# spice_run.py   ngspice runs of the command benches, with reruns after a stall
# =============================================================================

import os
import re
import subprocess
import sys

from bench_io import ROOT, report, run_dir

STALL = "Timestep too small"
RERUN = "stall rerun"
GAVE_UP = "stall: no end after three attempts"

# Options of the second and third attempt of a transient that stalled. Each
# takes effect (checked on a stalled run: the second attempt ran through);
# the trapezoidal method needs maxord=2, because with maxord=1 it is backward
# Euler again and repeats the stall to the same time point.
RETRIES = ("reltol=1e-4", "reltol=1e-4 method=trap maxord=2")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def environment(name):
    """A variable that signoff must have set."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set")
    return value


def spice_number(text):
    """A SPICE number such as 7u, 79.8u or 0.000236."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise SystemExit(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def header_options(header):
    """The [spice] options of the header, without the seed, to restore after a rerun."""
    options = []
    for line in open(header):
        if line.lower().startswith(".option"):
            options += [word for word in line.split()[1:] if not word.lower().startswith("seed")]
    return " ".join(options)


def retried(line, restore):
    """The control lines that run one transient, and run it again after a stall.

    ngspice stops now and then with 'timestep too small' at a latch event,
    at a time point that any change of option moves. A transient that ends
    before its stop time is run again with a tighter reltol, then with the
    trapezoidal method; each rerun is echoed to the log, and a transient that
    ends early three times is named there, so the run fails. Old plots are
    destroyed first, so that a transient that gives no data can't be read
    from the one before.
    """
    indent = line[:len(line) - len(line.lstrip())]
    command = line.strip()
    words = command.split()
    if len(words) < 3:
        raise SystemExit(f"a tran line without a stop time: {command!r}")
    short = f"{spice_number(words[2]) * (1 - 1e-6):.9e}"
    lines = ["destroy all", command, "let tran_end = time[length(time)-1]"]
    depth = ""
    for attempt, options in enumerate(RETRIES, start=2):
        lines += [f"{depth}if tran_end < {short}",
                  f"{depth}  echo \"{RERUN} {attempt}: {command} ended at $&tran_end\"",
                  f"{depth}  destroy all",
                  f"{depth}  option {options}",
                  f"{depth}  {command}",
                  f"{depth}  let tran_end = time[length(time)-1]",
                  f"{depth}  option {restore}"]
        depth += "  "
    lines += [f"{depth}if tran_end < {short}", f"{depth}  echo \"{GAVE_UP}: {command}\"", f"{depth}end"]
    for level in range(len(RETRIES)):
        lines.append("  " * (len(RETRIES) - 1 - level) + "end")
    return "".join(f"{indent}{text}\n" for text in lines)


def with_retries(body, restore):
    """The deck's body with every transient of its control section made to rerun."""
    output, control = [], False
    for line in body.splitlines(keepends=True):
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif control and word.startswith("tran "):
            output.append(retried(line.rstrip("\n"), restore))
            continue
        output.append(line)
    return "".join(output)


def run_deck(folder, deck, text):
    """Write and run one deck; return ngspice's exit code and its log."""
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return result.returncode, open(log).read()


def fail(deck, code, text_log, detail=""):
    """Stop the bench with the end of ngspice's log."""
    sys.stdout.write(text_log[-3000:])
    raise SystemExit(f"ngspice failed on {deck} (exit code {code}){detail}")


def simulate(name, text):
    """Run one deck in the run folder; every transient reruns after a stall.

    A deck with the controller in the loop (d_cosim) is run again as a whole,
    in a fresh ngspice, because a second transient in the same ngspice does
    not restart the controller's model (a second run of the d_cosim smoke
    deck ended with no done). The bench prints stall_reruns, the count of
    transients or decks that ran again.
    """
    folder = run_dir()
    header = environment("SIGNOFF_HEADER")
    includes = f".include {header}\n.include {environment('SIGNOFF_NETLIST')}\n"
    title, _, body = text.replace("$ROOT", ROOT).partition("\n")

    if "d_cosim" in body:
        for attempt, options in enumerate(("",) + RETRIES, start=1):
            for stale in os.listdir(folder):
                if stale.endswith(".txt"):
                    os.remove(os.path.join(folder, stale))
            extra = f".option {options}\n" if options else ""
            deck = f"{name}_{attempt}.sp"
            code, text_log = run_deck(folder, deck, f"{title}\n{includes}{extra}{body}")
            if STALL not in text_log:
                break
            print(f"{RERUN} {attempt + 1}: {deck} stalled")
        stalls = [line.strip() for line in text_log.splitlines() if STALL in line]
        if code != 0 or "rror" in text_log or stalls:
            fail(deck, code, text_log, f"; {stalls[-1]}" if stalls else "")
        report("stall_reruns", attempt - 1, 0)
        return

    deck = f"{name}.sp"
    code, text_log = run_deck(folder, deck, f"{title}\n{includes}{with_retries(body, header_options(header))}")
    reruns = [line.strip() for line in text_log.splitlines() if line.startswith(RERUN)]
    gave_up = [line.strip() for line in text_log.splitlines() if line.startswith(GAVE_UP)]
    if code != 0 or "rror" in text_log or gave_up:
        stalls = [line.strip() for line in text_log.splitlines() if STALL in line]
        fail(deck, code, text_log, f"; {gave_up[0]}; last stall: {stalls[-1]}" if gave_up and stalls else "")
    for line in reruns:
        print(line)
    report("stall_reruns", len(reruns), 0)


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
