# =============================================================================
# plots.py   Datasheet curves from a signoff run of the extracted core
# =============================================================================

# Writes doc/range.png and doc/startup.png from the run folders that
# `signoff run signoff/tansy.toml` leaves in build/signoff/tansy/spec. The
# range curve is the range bench's own printed figures, f_code0_mhz to
# f_code31_mhz, not a second measurement. Each plot names the commit checked
# out in this tree, which must be the one that made the run folders.

import glob
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import tansy_measure as measure  # noqa: E402

SPEC = os.path.join(ROOT, "build", "signoff", "tansy", "spec")
COMMIT = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                        text=True, check=True).stdout.strip()
SOURCE = f"made by doc/plots.py from signoff run of commit {COMMIT}"


def save(figure, name):
    """Write one plot with the run that made it."""
    figure.text(0.99, 0.01, SOURCE, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(ROOT, "doc", name), dpi=80)


def printed_frequencies(folder):
    """f_code0_mhz to f_code31_mhz as the range bench printed them in one run."""
    text = open(os.path.join(folder, "command.log")).read()
    found = {int(code): float(value) for code, value in re.findall(r"^f_code(\d+)_mhz = (\S+)$", text, re.M)}
    if sorted(found) != list(range(32)):
        raise SystemExit(f"{folder}: the range bench did not print all 32 frequencies")
    return [found[code] for code in range(32)]


def range_plot():
    """Frequency against code, every corner and sample."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    colours = {"typical": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
    folders = sorted(glob.glob(os.path.join(SPEC, "range", "*_sample_*")))
    if not folders:
        raise SystemExit(f"no range runs under {SPEC}")
    for folder in folders:
        corner = os.path.basename(folder).split("_")[0]
        frequencies = printed_frequencies(folder)
        axes.plot(range(32), frequencies, color=colours[corner], lw=0.8, label=corner)
    handles, labels = axes.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axes.legend(unique.values(), unique.keys(), fontsize=8)
    axes.axhline(2.0, color="black", lw=0.6, ls="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Extracted core, 1.2 V, 27 C, six mismatch samples per corner", fontsize=9)
    axes.grid(True, lw=0.3)
    save(figure, "range.png")


def startup_plot():
    """CLK and VREF after EN at typical, codes 0 and 31."""
    folder = os.path.join(SPEC, "startup", "typical")
    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    for code, colour in ((0, "tab:blue"), (31, "tab:red")):
        columns = measure.read_columns(os.path.join(folder, f"startup_code{code}.txt"))
        time = [moment * 1e6 for moment in columns["time"]]
        axes[0].plot(time, measure.column(columns, "v(clk)"), color=colour, lw=0.7, label=f"code {code}")
        axes[1].plot(time, measure.column(columns, "v(xfix.xdut.vref)"), color=colour, lw=0.7)
    axes[0].set_ylabel("CLK (V)")
    axes[1].set_ylabel("VREF (V)")
    axes[1].set_xlabel("time (us), EN rises at 0.2 us")
    axes[1].set_xlim(0, 3.2)
    axes[0].legend(fontsize=8, loc="upper right")
    axes[0].set_title("Extracted core, typical corner", fontsize=9)
    for axis in axes:
        axis.grid(True, lw=0.3)
    save(figure, "startup.png")


range_plot()
startup_plot()
