# =============================================================================
# logic.py   Controller bench around the model, and reset test
# =============================================================================

import os
import re
import resource
import shutil
import subprocess

from bench_io import ROOT, run_dir

SOURCES = [os.path.join(ROOT, "rtl", "tansy_trim.sv"), os.path.join(ROOT, "rtl", "tansy_model.sv")]
COMPILE_SECONDS = 120
RUN_SECONDS     = 300

LOGIC_SUMMARY = re.compile(r"^logic summary: checks = (\d+), failures = (\d+), cases = (\d+), "
                           r"searches = (\d+), nearest = (\d+)$")
BOARD_SUMMARY = re.compile(r"^logic scoreboard: windows = (\d+), near_target = (\d+), upper_picks = (\d+), "
                           r"zero_windows = (\d+), zero_upper = (\d+), tie_windows = (\d+)$")
RESET_SUMMARY = re.compile(r"^reset summary: scenarios = (\d+), samples = (\d+), unknowns = (\d+)$")

# Every line that a testbench may print. Anything else fails the bench.
LOGIC_LINES = [re.compile(r"^(PASS|FAIL)  \S.*$"), LOGIC_SUMMARY, BOARD_SUMMARY]
RESET_LINES = [re.compile(r"^reset \S.*: \d+ unknown output bits in \d+ samples .*$"), RESET_SUMMARY]


def run_testbench(folder, name, expected):
    """Compile and run one testbench; return the lines of its log."""
    image = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    source = os.path.join(ROOT, "benches", "logic", f"{name}.sv")

    # The testbench comes first so that its timescale also covers the RTL.
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, source] + SOURCES
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=COMPILE_SECONDS)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"{name}: iverilog ran past {COMPILE_SECONDS} s")
    if result.returncode != 0:
        print(result.stdout + result.stderr)
        raise SystemExit(f"{name}: iverilog exit status {result.returncode}")

    with open(log, "w") as output:
        try:
            result = subprocess.run(["vvp", "-n", image, f"+folder={folder}"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"{name}: vvp ran past {RUN_SECONDS} s")
    lines = open(log).read().splitlines()
    if result.returncode != 0:
        print("\n".join(lines[-20:]))
        raise SystemExit(f"{name}: vvp exit status {result.returncode}")

    for line in lines:
        if not any(pattern.match(line) for pattern in expected):
            raise SystemExit(f"{name}: unexpected line in {log}: {line!r}")
    return lines


def summary(lines, pattern, name):
    """Numbers of the one summary line of a log."""
    found = [pattern.match(line) for line in lines if pattern.match(line)]
    if len(found) != 1:
        raise SystemExit(f"{name}: {len(found)} summary lines, 1 expected")
    return [int(value) for value in found[0].groups()]


def figure(name, value):
    print(f"{name} = {value}")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

folder = os.path.abspath(run_dir())
for tool in ("iverilog", "vvp"):
    if shutil.which(tool) is None:
        raise SystemExit(f"{tool} not found")

logic = run_testbench(folder, "tansy_logic_tb", LOGIC_LINES)
checks, failures, cases, searches, nearest = summary(logic, LOGIC_SUMMARY, "tansy_logic_tb")
windows, near_target, upper_picks, zero_windows, zero_upper, tie_windows = summary(logic, BOARD_SUMMARY,
                                                                                  "tansy_logic_tb")
if min(checks, cases, searches) == 0:
    raise SystemExit(f"tansy_logic_tb: {checks} checks, {cases} cases and {searches} searches; none may be 0")
misses = [line for line in logic if line.startswith("FAIL  ")]
if len(misses) != failures:
    raise SystemExit(f"tansy_logic_tb: {len(misses)} FAIL lines against a summary of {failures} failures")

reset = run_testbench(folder, "tansy_reset_tb", RESET_LINES)
scenarios, samples, unknowns = summary(reset, RESET_SUMMARY, "tansy_reset_tb")
if scenarios == 0 or samples == 0:
    raise SystemExit("tansy_reset_tb: no scenario was sampled")

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

for line in misses:
    print(line)
for line in reset:
    if line.startswith("reset ") and not line.startswith("reset summary"):
        print(line)

figure("failures", failures)
figure("checks", checks)
figure("cases", cases)
figure("searches", searches)
figure("nearest", nearest)
figure("board_windows", windows)
figure("board_near_target", near_target)
figure("board_upper_picks", upper_picks)
figure("board_zero_windows", zero_windows)
figure("board_tie_windows", tie_windows)
figure("reset_unknowns", unknowns)
figure("reset_scenarios", scenarios)
figure("reset_samples", samples)

children = resource.getrusage(resource.RUSAGE_CHILDREN)
own = resource.getrusage(resource.RUSAGE_SELF)
cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
print(f"cpu_s = {cpu:.2f}")
