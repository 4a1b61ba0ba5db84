# =============================================================================
# table.py   Crossings table from the runs of make crossings
# =============================================================================

import glob
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field

CONFIG = "crossings/tansy_crossings.toml"

# figure, limit, sense, unit, printed by every run of the bench. A sense of
# "max" makes the largest of several values the worst, "min" the smallest.
FIGURES = {
    "startup": [
        ("first_edge_us",      1.0,  "max", "us", True),
        ("settle_pct",         2.0,  "max", "%",  True),
        ("state_pct",          1.0,  "max", "%",  True),
        ("boost_refires",      0,    "max", "",   False),
        ("first_edge_us_low",  None, "max", "us", False),
        ("settle_pct_low",     None, "max", "%",  False),
        ("state_pct_low",      None, "max", "%",  False),
        ("first_edge_us_late", None, "max", "us", False),
        ("settle_pct_late",    None, "max", "%",  False),
        ("state_pct_late",     None, "max", "%",  False),
    ],
    "leakage": [
        ("idd_off_na",         50.0, "max", "nA", True),
    ],
    "range": [
        ("f_code1_mhz",        2.0,  "max", "MHz", True),
        ("f_code30_mhz",       2.0,  "min", "MHz", True),
        ("max_step_pct",       2.5,  "max", "%",   True),
    ],
}
COST = ("sim_us", "cpu_s")

# The range bench runs at the crossings that sit at 1.2 V and 27 C.
RANGE_AT = (1.2, 27.0)

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ERROR = re.compile(r"^\s*(Traceback \(most recent call last\)|(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)"
                   r"|stalled at .* in its last attempt|^ngspice failed on ")
EXTRACTED = re.compile(r"(?m)^\* tansy_core, extracted by ")
RERUN = re.compile(r"stalled at .*; run again with ")


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def corners(path=CONFIG):
    """Crossing corners in the order of the configuration."""
    with open(path, "rb") as handle:
        found = tomllib.load(handle).get("corner", [])
    if not found:
        raise SystemExit(f"no corner in {path}")
    return found


def benches(corner):
    """The benches that belong at a crossing."""
    names = ["startup", "leakage"]
    if (float(corner["vdd"]), float(corner["temp"])) == RANGE_AT:
        names.append("range")
    return names


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass
class Run:
    folder: str
    values: dict = field(default_factory=dict)      # name: [numbers]
    unreadable: dict = field(default_factory=dict)  # name: text that is no number
    failed: str = ""
    message: str = ""
    extracted: bool = False


def point_folders(root, bench, name):
    """Run folders of a bench at a crossing. signoff names them after the corner
    and any condition that --at set (ss_low_passives_temp_27.0_vdd_1.2)."""
    pattern = re.compile(re.escape(name) + r"(_(vdd|temp|iref)_[-+0-9.eE]+)*")
    return sorted(path for path in glob.glob(os.path.join(root, "*", "spec", bench, "*"))
                  if os.path.isdir(path) and pattern.fullmatch(os.path.basename(path)))


def verdicts(root):
    """signoff's own line for each run, from the logs of signoff sim:
    {(bench, folder name): summary}."""
    found = {}
    for path in sorted(glob.glob(os.path.join(root, "*.log"))):
        with open(path, errors="replace") as handle:
            for line in handle:
                match = re.match(r"^(\w+) (\S+(?: \S+=\S+)*): (.*)$", line.rstrip("\n"))
                if match and match[1] in FIGURES:
                    found[(match[1], re.sub(r"[^\w.+-]", "_", match[2]))] = match[3]
    return found


def signoff_fault(summary):
    """The failure in signoff's line for a run, or '' where the run gave figures."""
    if summary is None or re.match(r"\w+=", summary) or summary.startswith("no line 'name = number'"):
        return ""
    return re.sub(r"; see \S+$", "", summary)


def last_message(lines):
    """What a log said after its last figure, in a line."""
    tail = []
    for line in reversed(lines):
        if PRINTED.match(line) and NUMBER.fullmatch(PRINTED.match(line)[2]):
            break
        if line.strip() and not RERUN.search(line):
            tail.insert(0, line.strip())
    if any(line.startswith("Traceback") for line in tail):
        tail = tail[-1:]
    text = "; ".join(tail[-3:])
    return text[:240] + " ..." if len(text) > 240 else text


def read_run(folder, summary=None):
    """Figures, failure and netlist of one run folder."""
    run = Run(folder)
    log = next((os.path.join(folder, name) for name in ("command.log", "post.log")
                if os.path.isfile(os.path.join(folder, name))), None)
    lines = []
    if log is None:
        run.failed = "the run left no log"
    else:
        with open(log, errors="replace") as handle:
            lines = handle.read().split("\n")
    for line in lines:
        match = PRINTED.match(line)
        if not match:
            continue
        name, text = match[1].lower(), match[2]
        if NUMBER.fullmatch(text) and math.isfinite(float(text)):
            run.values.setdefault(name, []).append(float(text))
        else:
            run.unreadable.setdefault(name, text)
    run.message = last_message(lines)

    # The log's own words are the reason, unless signoff stopped the run.
    fault = run.failed or signoff_fault(summary)
    if not fault and any(ERROR.search(line) for line in lines):
        fault = "the log holds an error"
    if fault:
        run.failed = fault if "had not finished" in fault or not run.message else run.message
    cells = os.path.join(folder, "cells.spice")
    if os.path.isfile(cells):
        with open(cells, errors="replace") as handle:
            run.extracted = bool(EXTRACTED.search(handle.read()))
    if not run.extracted and not run.failed:
        run.failed = "the run did not simulate the extracted core"
    return run


# -----------------------------------------------------------------------------
# Judging
# -----------------------------------------------------------------------------

@dataclass
class Row:
    crossing: str
    figure: str
    value: str
    limit: str
    status: str
    reason: str = ""


def worst(values, sense):
    """The worst of several printed values of one figure."""
    return max(values) if sense == "max" else min(values)


def bound(limit, sense, unit):
    if limit is None:
        return "none"
    words = {"max": "at most", "min": "at least"}[sense]
    return f"{words} {limit:g} {unit}".rstrip()


def held(value, limit, sense):
    return value <= limit if sense == "max" else value >= limit


def judge(name, bench, runs, printed_somewhere):
    """Rows of one bench at one crossing."""
    if not runs:
        return [Row(name, bench, "", "", "not run", "no run folder")]
    failed = [run for run in runs if run.failed]
    rows = []
    for figure, limit, sense, unit, always in FIGURES[bench]:
        label = f"{bench}.{figure}"
        if not always and label not in printed_somewhere:
            continue
        limit_text = bound(limit, sense, unit)
        values = [value for run in runs for value in run.values.get(figure, [])]
        garbled = [run.unreadable[figure] for run in runs if figure in run.unreadable]
        if failed:
            rows.append(Row(name, label, "", limit_text, "failed", failed[0].failed))
        elif garbled:
            rows.append(Row(name, label, "", limit_text, "unreadable",
                            f"the log gives {garbled[0]!r} for {figure}"))
        elif not values:
            reason = "the run ended without printing it"
            if runs[0].message:
                reason += f" (its log ends: {runs[0].message})"
            rows.append(Row(name, label, "", limit_text, "missing", reason))
        else:
            value = worst(values, sense)
            status = "no limit" if limit is None else "met" if held(value, limit, sense) else "MISSED"
            reason = f"{value:g} {unit} against {limit_text}".replace("  ", " ") if status == "MISSED" else ""
            rows.append(Row(name, label, f"{value:g} {unit}".rstrip(), limit_text, status, reason))
    return rows


def collect(root, config=CONFIG):
    """Rows, runs and crossings from the run folders under root."""
    said = verdicts(root)
    crossings = corners(config)
    runs = {}
    for corner in crossings:
        for bench in benches(corner):
            runs[(corner["name"], bench)] = [read_run(folder, said.get((bench, os.path.basename(folder))))
                                             for folder in point_folders(root, bench, corner["name"])]
    printed = {f"{bench}.{name}" for (_, bench), found in runs.items() for run in found
               for name in [*run.values, *run.unreadable]}
    rows = [row for (name, bench), found in runs.items() for row in judge(name, bench, found, printed)]
    return crossings, runs, rows, printed


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def commit(root):
    """The commit that make crossings recorded, and whether the tree was dirty."""
    path = os.path.join(root, "commit")
    if not os.path.isfile(path):
        raise SystemExit(f"no {path}, so the runs can't be named")
    text = open(path).read().strip()
    if not re.fullmatch(r"[\w.-]+", text):
        raise SystemExit(f"{path} holds no commit: {text!r}")
    return text.removesuffix("-dirty"), text.endswith("-dirty")


def table(header, rows):
    """An RST simple table."""
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    """A paragraph, or a list item where it starts with '- ', wrapped for the source."""
    indent = "  " if text.startswith("- ") else ""
    return [textwrap.fill(text, 78, subsequent_indent=indent, break_on_hyphens=False), ""]


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def cost(runs):
    """Simulated time and transient CPU time that each bench printed."""
    lines = []
    for bench in FIGURES:
        found = [run.values for (_, name), every in runs.items() if name == bench for run in every]
        found = [values for values in found if all(values.get(key) for key in COST)]
        if not found:
            continue
        simulated = [sum(values["sim_us"]) for values in found]
        seconds = [sum(values["cpu_s"]) for values in found]
        lines.append((f"``{bench}``", len(found), f"{sum(simulated) / len(found):.1f}",
                      f"{sum(seconds) / len(found):.0f}", f"{max(seconds):.0f}", f"{sum(seconds) / 60:.1f}"))
    return lines


def document(root, config=CONFIG):
    """The text of doc/crossings.rst, the count of rows by status and the number of rows."""
    crossings, runs, rows, printed = collect(root, config)
    revision, dirty = commit(root)
    not_run = {corner["name"]: [bench for bench in benches(corner) if not runs[(corner["name"], bench)]]
               for corner in crossings}
    not_run = {name: missing for name, missing in not_run.items() if missing}
    ran = [run for every in runs.values() for run in every]
    schematic = sorted({name for (name, _), every in runs.items() for run in every if not run.extracted})
    counts = {status: sum(row.status == status for row in rows)
              for status in ("met", "MISSED", "no limit", "missing", "unreadable", "failed", "not run")}
    absent = [f"``{bench}.{figure}``" for bench, figures in FIGURES.items() for figure, *_, always in figures
              if not always and f"{bench}.{figure}" not in printed]

    text = [".. generated by crossings/table.py from the runs of `make crossings`; do not edit", ""]
    text += ["===============", "TANSY Crossings", "===============", ""]

    # conditions
    text += heading("1 Conditions", "=")
    tree = ("The tree had uncommitted changes, so the figures need not be those of the commit."
            if dirty else "The tree was clean.")
    if not ran:
        netlist = "No run was found, so no figure is given."
    elif schematic:
        netlist = (f"The runs at {words(schematic)} did not simulate the extracted core and are counted as "
                   "failed. Every other figure comes from the extracted core.")
    else:
        netlist = ("Every figure comes from the extracted core, the netlist of ``make layout`` with its "
                   "unit fingers merged, with the resistor and the kit buffer from their netlists. The "
                   "leakage bench also runs the leaf schematics on supplies of their own for its split "
                   "by block.")
    text += paragraph(
        "The shortest benches were run once, outside CI, at the crossings of the specification's "
        f"process, supply, temperature and passive ranges, by ``make crossings`` on commit {revision}. "
        f"{tree} {netlist} The start-up and leakage benches run at every crossing at its own supply "
        "and temperature, and the range bench without mismatch at the crossings that sit at 1.2 V "
        "and 27 C.")
    nothing = [corner["name"] for corner in crossings if not_run.get(corner["name"]) == benches(corner)]
    partly = {name: missing for name, missing in not_run.items() if name not in nothing}
    summary = f"Of the {len(crossings)} crossings, {len(crossings) - len(not_run)} ran every bench that belongs to them."
    if nothing:
        summary += f" No bench ran at {words(nothing)}."
    for name, missing in partly.items():
        summary += f" At {name}, {words(missing)} did not run."
    text += paragraph(summary)
    text += ["The crossings are listed below.", ""]
    text += table(("Crossing", "Process", "Supply", "Temperature", "Passives", "Benches"),
                  [(corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                    corner.get("res", "typ"), ", ".join(benches(corner))) for corner in crossings])
    text += [""]

    # results
    text += heading("2 Results", "=")
    text += paragraph(
        "Limits are the specification's, except those of ``state_pct`` and ``boost_refires``, which "
        "are the project's own. ``state_pct`` holds every start-up case to the bias state of the EN "
        "step within 1%, and ``boost_refires`` allows no boost pulse after the first release. The "
        "figures of the start-up bench's low and late cases have no limit and are given as printed. "
        "Where a run printed a figure more than once, the worst value is given.")
    text += paragraph(
        f"In all, {counts['met']} figures were met and {counts['MISSED']} missed, {counts['no limit']} "
        f"have no limit, {counts['missing'] + counts['unreadable']} could not be read from a run that "
        f"ended, {counts['failed']} belong to runs that failed, and {counts['not run']} benches did not "
        "run at a crossing.")
    if absent:
        text += paragraph(f"No run printed {words(absent)}, so the table has no row for them.")
    text += ["The figures of every crossing are listed below.", ""]
    text += table(("Crossing", "Figure", "Value", "Limit", "Status"),
                  [(row.crossing, row.figure, row.value, row.limit, row.status) for row in rows])
    text += [""]

    # misses
    text += heading("3 Misses", "=")
    misses = []
    for (name, bench), every in runs.items():
        for run in every:
            if run.failed:
                misses.append(f"- {name}, {bench}: the run failed, so none of its figures is judged "
                              f"({run.failed}).")
    for row in rows:
        if row.status == "MISSED":
            misses.append(f"- {row.crossing}, {row.figure}: {row.reason}, missed.")
        elif row.status in ("missing", "unreadable"):
            misses.append(f"- {row.crossing}, {row.figure}: {row.status}, {row.reason}.")
    if nothing:
        misses.append(f"- No bench ran at {words(nothing)}.")
    for name, missing in partly.items():
        misses.append(f"- {name}: {words(missing)} not run.")
    if misses:
        text += paragraph("Every figure that missed its limit or was not given, every run that failed, "
                          "and every bench that did not run is listed below.")
        for miss in misses:
            text += paragraph(miss)[:1]
        text += [""]
    else:
        text += paragraph("Every figure was given and met its limit.")

    # cost
    spent = cost(runs)
    if spent:
        text += heading("4 Cost", "=")
        unpriced = sum(not all(run.values.get(key) for key in COST) for run in ran)
        text += paragraph("The simulated time and the transient CPU time that each bench printed "
                          "(stalled attempts included) are given below."
                          + (f" {unpriced} runs that printed no CPU time are left out." if unpriced > 1 else
                             " One run that printed no CPU time is left out." if unpriced else ""))
        text += table(("Bench", "Runs", "Simulated us a run", "CPU s a run", "Largest CPU s", "CPU minutes"),
                      spent)
        text += [""]
    return "\n".join(text), counts, len(rows)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: table.py RUN_FOLDER TARGET")
    root, target = sys.argv[1], sys.argv[2]
    text, counts, total = document(root)
    with open(target, "w") as handle:
        handle.write(text)
    print(f"{target}: {total} rows, {counts['met']} met, {counts['MISSED']} missed, "
          f"{counts['missing'] + counts['unreadable']} unread, {counts['failed']} in failed runs, "
          f"{counts['not run']} not run")


if __name__ == "__main__":
    main()
