# =============================================================================
# test_crossings_table.py   Crossings table from small run folders
# =============================================================================

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "crossings"))

import table  # noqa: E402

CONFIG = """
include = "signoff/tansy.toml"
name    = "tansy_crossings"

[[corner]]
name    = "ss_bcs_cold_low"
process = "ss"
vdd     = 1.1
temp    = -40
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"

[[corner]]
name    = "ss_bcs"
process = "ss"
vdd     = 1.1
temp    = 85
res     = "bcs"

[[corner]]
name    = "tt_low_passives"
process = "tt"
vdd     = 1.2
temp    = 27
res     = "bcs"
"""

STARTUP = {"first_edge_us": 0.624, "settle_pct": 0.533, "state_pct": 0.01, "boost_refires": 0,
           "first_edge_us_low": 0.8, "settle_pct_low": 1.1, "state_pct_low": 0.2,
           "first_edge_us_late": 0.7, "settle_pct_late": 0.9, "state_pct_late": 0.1,
           "sim_us": 57.5, "cpu_s": 230.0}
LEAKAGE = {"idd_off_na": 0.039, "sim_us": 3.0, "cpu_s": 6.0}
RANGE = {"f_code1_mhz": 1.8771, "f_code30_mhz": 2.9686, "max_step_pct": 2.183, "sim_us": 42.9, "cpu_s": 290.0}
EXTRACTED = "* The cells of bench startup\n* tansy_core, extracted by the project\n.subckt tansy_core vdd vss\n.ends\n"


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def lines(figures):
    return [f"{name} = {value}" for name, value in figures.items()]


def write_run(root, group, bench, folder, text, cells=EXTRACTED):
    path = root / group / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "command.log").write_bytes(text if isinstance(text, bytes) else ("\n".join(text) + "\n").encode())
    (path / "cells.spice").write_text(cells)
    return path


@pytest.fixture
def project(tmp_path):
    """A configuration and a run root with every bench of two crossings, none of the third."""
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    root = tmp_path / "runs"
    root.mkdir()
    (root / "commit").write_text("a39528f\n")
    for name in ("ss_bcs_cold_low", "tt_low_passives"):
        write_run(root, "bias", "startup", name, ["stall_reruns = 0", *lines(STARTUP)])
        write_run(root, "bias", "leakage", name, ["stall_reruns = 0", *lines(LEAKAGE)])
    write_run(root, "range", "range", "tt_low_passives_temp_27.0_vdd_1.2", ["stall_reruns = 0", *lines(RANGE)])
    return config, root


def replace(root, bench, folder, text, group="bias"):
    path = root / group / "spec" / bench / folder / "command.log"
    path.write_bytes(text if isinstance(text, bytes) else ("\n".join(text) + "\n").encode())


def status(config, root):
    """{(crossing, figure): (value, status)}."""
    _, _, rows, _ = table.collect(str(root), str(config))
    return {(row.crossing, row.figure): (row.value, row.status) for row in rows}


def text(config, root):
    """The document with its lines joined, as wrapping moves the breaks."""
    return " ".join(table.document(str(root), str(config))[0].split())


# -----------------------------------------------------------------------------
# Known figures
# -----------------------------------------------------------------------------

def test_known_figures_are_judged(project):
    found = status(*project)
    assert found[("ss_bcs_cold_low", "startup.first_edge_us")] == ("0.624 us", "met")
    assert found[("ss_bcs_cold_low", "startup.boost_refires")] == ("0", "met")
    assert found[("ss_bcs_cold_low", "startup.settle_pct_late")] == ("0.9 %", "no limit")
    assert found[("ss_bcs_cold_low", "leakage.idd_off_na")] == ("0.039 nA", "met")
    assert found[("tt_low_passives", "range.f_code1_mhz")] == ("1.8771 MHz", "met")
    assert found[("tt_low_passives", "range.f_code30_mhz")] == ("2.9686 MHz", "met")
    assert ("ss_bcs_cold_low", "range") not in found


def test_limits_are_inclusive(project):
    config, root = project
    replace(root, "startup", "ss_bcs_cold_low", lines(STARTUP | {"first_edge_us": 1.0, "boost_refires": 1}))
    replace(root, "range", "tt_low_passives_temp_27.0_vdd_1.2",
            lines(RANGE | {"f_code1_mhz": 2.0, "f_code30_mhz": 1.9999}), group="range")
    found = status(config, root)
    assert found[("ss_bcs_cold_low", "startup.first_edge_us")][1] == "met"
    assert found[("ss_bcs_cold_low", "startup.boost_refires")] == ("1", "MISSED")
    assert found[("tt_low_passives", "range.f_code1_mhz")][1] == "met"
    assert found[("tt_low_passives", "range.f_code30_mhz")][1] == "MISSED"
    assert "- tt_low_passives, range.f_code30_mhz: 1.9999 MHz against at least 2 MHz, missed." in text(config, root)


def test_document_names_commit_core_and_crossings(project):
    config, root = project
    document = text(config, root)
    assert "on commit a39528f. The tree was clean." in document
    assert "Every figure comes from the extracted core" in document
    assert "Of the 3 crossings, 2 ran every bench that belongs to them. No bench ran at ss_bcs." in document
    assert "- No bench ran at ss_bcs." in document


def test_crossing_with_some_benches_is_named(project):
    config, root = project
    shutil.rmtree(root / "range")
    document = text(config, root)
    assert "Of the 3 crossings, 1 ran every bench that belongs to them." in document
    assert "At tt_low_passives, range did not run." in document
    assert "- tt_low_passives: range not run." in document


def test_dirty_tree_is_named(project):
    config, root = project
    (root / "commit").write_text("a39528f-dirty\n")
    assert "on commit a39528f. The tree had uncommitted changes" in text(config, root)


def test_garbled_commit_stops_the_table(project):
    config, root = project
    (root / "commit").write_text("fatal: not a git repository\n")
    with pytest.raises(SystemExit):
        text(config, root)


# -----------------------------------------------------------------------------
# Runs that did not give their figures
# -----------------------------------------------------------------------------

def test_crossing_without_runs_is_not_run(project):
    found = status(*project)
    assert found[("ss_bcs", "startup")] == ("", "not run")
    assert found[("ss_bcs", "leakage")] == ("", "not run")


def test_corner_name_that_prefixes_another_is_kept_apart(project):
    config, root = project
    write_run(root, "bias", "startup", "ss_bcs_cold_high", lines(STARTUP))
    assert status(config, root)[("ss_bcs", "startup")] == ("", "not run")


def test_missing_figure_is_shown_with_the_log_reason(project):
    config, root = project
    figures = {name: value for name, value in STARTUP.items() if name != "settle_pct"}
    replace(root, "startup", "ss_bcs_cold_low", [*lines(figures), "settle window cut short"])
    found = status(config, root)
    assert found[("ss_bcs_cold_low", "startup.settle_pct")] == ("", "missing")
    assert found[("ss_bcs_cold_low", "startup.first_edge_us")][1] == "met"
    assert ("- ss_bcs_cold_low, startup.settle_pct: missing, the run ended without printing it "
            "(its log ends: settle window cut short).") in text(config, root)


def test_new_figure_printed_elsewhere_is_missing_here(project):
    config, root = project
    figures = {name: value for name, value in STARTUP.items() if not name.endswith("_late")}
    replace(root, "startup", "ss_bcs_cold_low", lines(figures))
    found = status(config, root)
    assert found[("ss_bcs_cold_low", "startup.state_pct_late")] == ("", "missing")
    assert found[("tt_low_passives", "startup.state_pct_late")] == ("0.1 %", "no limit")


def test_new_figures_that_no_run_printed_are_named(project):
    config, root = project
    figures = {name: value for name, value in STARTUP.items() if not name.endswith(("_low", "_late"))}
    for name in ("ss_bcs_cold_low", "tt_low_passives"):
        replace(root, "startup", name, lines(figures))
    found = status(config, root)
    assert ("ss_bcs_cold_low", "startup.first_edge_us_low") not in found
    assert "No run printed ``startup.first_edge_us_low``, " in text(config, root)


def test_failed_run_is_failed_with_its_reason(project):
    config, root = project
    replace(root, "startup", "ss_bcs_cold_low",
            ["stall_reruns = 0", "first_edge_us_code31 = 0.512", "sim_us = 57.5", "cpu_s = 231.0",
             "code0: 3 rising CLK edges after EN, too few to judge settling"])
    (root / "bias.log").write_text(
        "startup ss_bcs_cold_low: the command of bench startup exited with 1: code0: 3 rising CLK edges "
        "after EN, too few to judge settling; see runs/bias/spec/startup/ss_bcs_cold_low/command.log\n"
        "startup tt_low_passives: stall_reruns=0, first_edge_us=0.624\n")
    found = status(config, root)
    for figure in ("first_edge_us", "settle_pct", "state_pct", "boost_refires"):
        assert found[("ss_bcs_cold_low", f"startup.{figure}")] == ("", "failed")
    assert found[("tt_low_passives", "startup.first_edge_us")][1] == "met"
    assert ("- ss_bcs_cold_low, startup: the run failed, so none of its figures is judged "
            "(code0: 3 rising CLK edges after EN, too few to judge settling).") in text(config, root)


def test_failed_range_run_at_its_conditions(project):
    config, root = project
    replace(root, "range", "tt_low_passives_temp_27.0_vdd_1.2",
            ["stall_reruns = 0", "Traceback (most recent call last):",
             '  File "benches/range.py", line 36, in <module>',
             "tansy_measure.errors.MeasureError: one rising edge in the window, no whole period"], group="range")
    (root / "range.log").write_text(
        "range tt_low_passives temp=27.0 vdd=1.2: the command of bench range exited with 1: "
        "tansy_measure.errors.MeasureError: one rising edge in the window, no whole period; see x/command.log\n")
    found = status(config, root)
    for figure in ("f_code1_mhz", "f_code30_mhz", "max_step_pct"):
        assert found[("tt_low_passives", f"range.{figure}")] == ("", "failed")
    assert ("- tt_low_passives, range: the run failed, so none of its figures is judged "
            "(tansy_measure.errors.MeasureError: one rising edge in the window, no whole period).") in text(config, root)


def test_run_that_signoff_failed_is_failed_even_with_its_figures(project):
    config, root = project
    (root / "bias.log").write_text("leakage ss_bcs_cold_low: the command of bench leakage never read "
                                   "$SIGNOFF_NETLIST, so its figures are not this circuit's\n")
    assert status(config, root)[("ss_bcs_cold_low", "leakage.idd_off_na")] == ("", "failed")


def test_traceback_without_signoff_log_is_failed(project):
    config, root = project
    replace(root, "leakage", "tt_low_passives",
            ["Traceback (most recent call last):", '  File "benches/leakage.py", line 12, in <module>',
             "ValueError: could not convert string to float: ''"])
    found = status(config, root)
    assert found[("tt_low_passives", "leakage.idd_off_na")] == ("", "failed")
    assert "(ValueError: could not convert string to float: '')" in text(config, root)


def test_run_folder_without_log_is_failed(project):
    config, root = project
    os.remove(root / "bias" / "spec" / "leakage" / "tt_low_passives" / "command.log")
    assert status(config, root)[("tt_low_passives", "leakage.idd_off_na")] == ("", "failed")


# -----------------------------------------------------------------------------
# Worst of several values
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0.5, 2.5), (2.5, 0.5)])
def test_worst_of_a_figure_printed_twice(project, order):
    config, root = project
    replace(root, "startup", "ss_bcs_cold_low", [*lines(STARTUP), *(f"settle_pct = {value}" for value in order)])
    assert status(config, root)[("ss_bcs_cold_low", "startup.settle_pct")] == ("2.5 %", "MISSED")


@pytest.mark.parametrize("order", [(2.1, 1.95), (1.95, 2.1)])
def test_worst_of_a_lower_bound_over_two_runs(project, order):
    config, root = project
    replace(root, "range", "tt_low_passives_temp_27.0_vdd_1.2", lines(RANGE | {"f_code30_mhz": order[0]}), group="range")
    write_run(root, "range", "range", "tt_low_passives", lines(RANGE | {"f_code30_mhz": order[1]}))
    assert status(config, root)[("tt_low_passives", "range.f_code30_mhz")] == ("1.95 MHz", "MISSED")


# -----------------------------------------------------------------------------
# Garbled logs and netlists
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["0.4.5", "nan", "inf", "failed", "0.62us", ""])
def test_garbled_value_is_unreadable(project, value):
    config, root = project
    replace(root, "startup", "ss_bcs_cold_low", [*lines(STARTUP), f"first_edge_us = {value}"])
    found = status(config, root)
    assert found[("ss_bcs_cold_low", "startup.first_edge_us")] == ("", "unreadable")
    assert "startup.first_edge_us: unreadable, the log gives" in text(config, root)


def test_garbled_log_gives_no_figure(project):
    config, root = project
    replace(root, "leakage", "ss_bcs_cold_low", bytes(range(256)) * 4)
    found = status(config, root)
    assert found[("ss_bcs_cold_low", "leakage.idd_off_na")][1] in ("missing", "failed")


def test_run_on_the_schematic_is_named(project):
    config, root = project
    cells = root / "bias" / "spec" / "leakage" / "ss_bcs_cold_low" / "cells.spice"
    cells.write_text("* The cells of bench leakage\n.subckt tansy_core vdd vss\n.ends\n")
    assert status(config, root)[("ss_bcs_cold_low", "leakage.idd_off_na")] == ("", "failed")
    document = text(config, root)
    assert "The runs at ss_bcs_cold_low did not simulate the extracted core and are counted as failed." in document
    assert ("- ss_bcs_cold_low, leakage: the run failed, so none of its figures is judged (the run did not "
            "simulate the extracted core).") in document
