# =============================================================================
# test_run.py   Report reading of the flow script
# =============================================================================

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import run  # noqa: E402

SECTIONS = "".join(f"{name} begin\n{name} end\n" for name in run.SECTIONS)
LAYOUT = ("tansy_figure cells 402\ntansy_figure fillers 1091\ntansy_figure cell_area 6000.2\n"
          "tansy_figure core_area 18098.6\ntansy_figure die_area 29680.4\n")


def timing_log(setup="283.64", hold="0.122", sections=SECTIONS):
    return (sections + f"tansy_figure setup_slack {setup}\n"
            f"tansy_figure hold_slack {hold}\n" + LAYOUT)


# -----------------------------------------------------------------------------
# Timing log
# -----------------------------------------------------------------------------

def test_known_figures():
    slack, layout = run.read_timing(timing_log(), "log")
    assert slack == {"setup": 283.64, "hold": 0.122}
    assert layout["cells"] == 402
    assert layout["core_area"] == 18098.6


def test_negative_slack_is_kept():
    slack, _ = run.read_timing(timing_log(setup="-1.5", hold="-0.02"), "log")
    assert slack == {"setup": -1.5, "hold": -0.02}


@pytest.mark.parametrize("slow, fast", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_corner_in_both_orders(slow, fast):
    slack = {"slow": {"setup": 2 * slow, "hold": slow}, "fast": {"setup": 2 * fast, "hold": fast}}
    assert run.worst(slack, "hold") == 0.1
    assert run.worst(slack, "setup") == 0.2


@pytest.mark.parametrize("report", [
    timing_log(setup="1e+30"),
    timing_log(hold="-INF"),
    timing_log(hold="nan"),
    timing_log(hold="0.1ns"),
    timing_log().replace("tansy_figure hold_slack 0.122\n", ""),
    timing_log() + "tansy_figure hold_slack 0.5\n",
    timing_log().replace("tansy_figure cells 402\n", ""),
    timing_log(sections=SECTIONS.replace("tansy_check end\n", "")),
    timing_log(sections=SECTIONS.replace(
        "tansy_sdc end", "[WARNING STA-0363] pin 'x/D' not found.\ntansy_sdc end")),
    timing_log(sections=SECTIONS.replace(
        "tansy_crossing end", "tclk to clk_osc without exception at x/D\ntansy_crossing end")),
    "",
])
def test_bad_timing_log_fails(report):
    with pytest.raises(SystemExit) as stop:
        run.read_timing(report, "log")
    assert stop.value.code != 0


# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------

VIOLATION = "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def route_files(folder, count, listed):
    metrics = folder / "5_2_route.json"
    report = folder / "5_route_drc.rpt"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    report.write_text(VIOLATION * listed)
    return str(metrics), str(report)


@pytest.mark.parametrize("count", [0, 2])
def test_violations_read(tmp_path, count):
    assert run.read_violations(*route_files(tmp_path, count, count)) == count


@pytest.mark.parametrize("count, listed", [(0, 1), (1, 0), ("0", 0), (None, 0), (True, 1)])
def test_violations_disagree_fails(tmp_path, count, listed):
    with pytest.raises(SystemExit) as stop:
        run.read_violations(*route_files(tmp_path, count, listed))
    assert stop.value.code != 0


def test_violations_missing_fails(tmp_path):
    metrics, report = route_files(tmp_path, 0, 0)
    os.remove(report)
    with pytest.raises(SystemExit):
        run.read_violations(metrics, report)
    with open(metrics, "w") as text:
        text.write("{")
    with pytest.raises(SystemExit):
        run.read_violations(metrics, str(tmp_path / "none.rpt"))
