# =============================================================================
# plots.py   Datasheet curves from a signoff run of the extracted core
# =============================================================================

# Writes doc/range.png, doc/startup.png and doc/drift.png from the run
# folders that `signoff run signoff/tansy.toml` leaves in
# build/signoff/tansy/spec. The range curve is the range bench's own printed
# figures, f_code0_mhz to f_code31_mhz, and the drift plot the drift bench's
# and the model bench's, not a second measurement. Each plot names the
# commit that .ci/run or make signoff wrote beside the run folders.

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import tansy_measure as measure  # noqa: E402

SPEC = os.path.join(ROOT, "build", "signoff", "tansy", "spec")
RECORD = os.path.join(ROOT, "build", "signoff.commit")
if not os.path.isfile(RECORD):
    raise SystemExit(f"no {RECORD}, so the run's commit is unknown")
COMMIT = open(RECORD).read().strip()
if not COMMIT:
    raise SystemExit(f"{RECORD} is empty")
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


def printed(folder, name):
    """One figure that a bench printed in a run folder."""
    text = open(os.path.join(folder, "command.log")).read()
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise SystemExit(f"{folder}: {len(found)} lines of {name}")
    return float(found[0])


def model_grid(corner):
    """Model frequency at codes 0, 16 and 31 over the supply and temperature grid."""
    path = os.path.join(SPEC, "model", corner, "model_tb.log")
    grid = {}
    for line in open(path):
        fields = line.split()
        if fields and fields[0] == "grid":
            vdd, temp, *frequencies = (float(field) for field in fields[1:])
            grid[(round(vdd, 2), round(temp))] = dict(zip((0, 16, 31), frequencies))
    if len(grid) != 9:
        raise SystemExit(f"{path}: {len(grid)} grid points, 9 expected")
    return grid


def drift_plot():
    """Drift with the code frozen, extracted core against the model, every corner."""
    conditions = [(1.1, -40), (1.32, -40), (1.1, 85), (1.32, 85)]
    markers = {0: "o", 16: "s", 31: "^"}
    figure, axes = plt.subplots(1, 3, figsize=(7.5, 3.0), sharey=True)
    for axis, corner in zip(axes, ("typical", "slow", "fast")):
        grid = model_grid(corner)
        for code, marker in markers.items():
            core, model = [], []
            for vdd, temp in conditions:
                folder = os.path.join(SPEC, "drift", f"{corner}_temp_{temp}_vdd_{vdd}")
                core.append(printed(folder, f"drift_pct_code{code}"))
                model.append((grid[(vdd, temp)][code] / grid[(1.2, 27)][code] - 1) * 100)
            places = range(len(conditions))
            axis.plot(places, core, marker=marker, ls="none", color="tab:blue", ms=5,
                      label=f"core, code {code}")
            axis.plot(places, model, marker=marker, ls="none", color="tab:orange", ms=5, mfc="none",
                      label=f"model, code {code}")
        axis.set_xticks(range(len(conditions)))
        axis.set_xticklabels([f"{vdd} V\n{temp} C" for vdd, temp in conditions], fontsize=7)
        axis.set_title(corner, fontsize=9)
        axis.axhline(0, color="black", lw=0.5)
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("drift against 1.2 V, 27 C (%)")
    axes[2].legend(fontsize=6, loc="best")
    save(figure, "drift.png")


range_plot()
startup_plot()
drift_plot()
