#!/usr/bin/env python3
# =============================================================================
# run.py   Trim controller through the stock OpenROAD flow
# =============================================================================

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
CONFIG = os.path.join(FLOW, "config.mk")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LAYOUT = ("cells", "fillers", "cell_area", "core_area", "die_area")
SECTIONS = ("tansy_sdc", "tansy_check", "tansy_crossing")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None):
    """Run one tool with its output in a log, and stop if it fails."""
    with open(log, "w") as out:
        status = subprocess.call(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if status != 0:
        with open(log) as text:
            sys.stderr.write("".join(text.readlines()[-30:]))
        fail(f"{command[0]} exited with {status}, see {log}")


# -----------------------------------------------------------------------------
# Reading the reports
# -----------------------------------------------------------------------------

def number(figures, name, where):
    if name not in figures:
        fail(f"no {name} in {where}")
    try:
        value = float(figures[name])
    except ValueError:
        fail(f"{name} is {figures[name]!r} in {where}")
    # OpenSTA gives 1e30 for a slack when no path was timed.
    if not math.isfinite(value) or abs(value) > 1e20:
        fail(f"{name} is {figures[name]} in {where}, so nothing was timed")
    return value


def read_timing(report, where):
    """Slacks and layout figures of one corner's timing log."""
    for name in SECTIONS:
        found = re.search(rf"^{name} begin\n(.*?)^{name} end$", report, re.S | re.M)
        if not found:
            fail(f"no {name} section in {where}")
        lines = [line for line in found.group(1).splitlines() if line.strip()]
        if lines:
            sys.stderr.write("\n".join(lines) + "\n")
            fail(f"{name} printed {len(lines)} lines in {where}")

    figures = {}
    for name, value in re.findall(r"^tansy_figure (\S+) (\S+)$", report, re.M):
        if name in figures:
            fail(f"{name} is printed twice in {where}")
        figures[name] = value
    slack = {check: number(figures, f"{check}_slack", where) for check in CHECKS}
    layout = {name: number(figures, name, where) for name in LAYOUT}
    return slack, layout


def worst(slack, check):
    """Worst slack of one check over the corners."""
    return min(slack[corner][check] for corner in CORNERS)


def read_violations(metrics, report):
    """The detailed router's own count, checked against its violation report."""
    try:
        with open(metrics) as text:
            count = json.load(text)["detailedroute__route__drc_errors"]
        with open(report) as text:
            listed = len(re.findall(r"^\s*violation type", text.read(), re.M))
    except (OSError, KeyError, TypeError, ValueError) as error:
        fail(f"routing violations can't be read: {error}")
    if not isinstance(count, int) or isinstance(count, bool) or count != listed:
        fail(f"the router counts {count!r} violations and its report lists {listed}")
    return count


# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

def main():
    run_dir = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    work = os.path.join(run_dir, "orfs")
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)

    folders = {name: os.path.join(work, name.split("_")[0].lower())
               for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "OBJECTS_DIR")}
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail(f"FLOW_HOME holds no ORFS Makefile: {flow_home!r}")
    make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=1"]
    make += [f"{name}={path}" for name, path in folders.items()]

    # The final report writes 6_final.odb and the OpenRCX parasitics. The GDS
    # is not streamed, because nothing here reads it.
    os.chdir(work)
    run(make + [os.path.join(folders["LOG_DIR"], "6_report.log")], os.path.join(run_dir, "flow.log"))

    # Liberty of each corner, as the flow read it
    names = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    printed = subprocess.run(make + ["-s"] + names, capture_output=True, text=True).stdout
    libraries = dict(line.split(": ", 1) for line in printed.splitlines() if ": " in line)

    # timing, one corner to a session
    slack = {}
    for corner in CORNERS:
        files = libraries.get(f"{corner.upper()}_LIB_FILES", "").split()
        if not files:
            fail(f"the flow names no Liberty for the {corner} corner")
        log = os.path.join(run_dir, f"sta_{corner}.log")
        env = dict(os.environ,
                   TANSY_RESULTS=folders["RESULTS_DIR"],
                   TANSY_LIBS=" ".join(files),
                   TANSY_SDC=os.path.join(FLOW, "constraint.sdc"))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             os.path.join(FLOW, "sta.tcl")], log, env)
        with open(log) as text:
            slack[corner], layout = read_timing(text.read(), log)

    violations = read_violations(os.path.join(folders["LOG_DIR"], "5_2_route.json"),
                                 os.path.join(folders["REPORTS_DIR"], "5_route_drc.rpt"))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    # figures
    print(f"setup_slack_ns = {worst(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slack, 'hold'):.4f}")
    print(f"violations = {violations}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slack[corner][check]:.4f}")
    print(f"cells = {layout['cells']:.0f}")
    print(f"fillers = {layout['fillers']:.0f}")
    print(f"cell_area_um2 = {layout['cell_area']:.1f}")
    print(f"core_area_um2 = {layout['core_area']:.1f}")
    print(f"die_area_um2 = {layout['die_area']:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
