# =============================================================================
# test_montecarlo.py   Tests of the Monte Carlo measures and readers
# =============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import dac_stats  # noqa: E402
import montecarlo  # noqa: E402
import units  # noqa: E402


def ladder(start, ratios):
    """Frequencies from start, each the last one times the next ratio."""
    values = [start]
    for ratio in ratios:
        values.append(values[-1] * ratio)
    return values


# bit 4 and 3 dropped, 2 and 1 kept, 0 dropped: search code 6, pair 6 and 7
WINDOWS = [(16, 140), (8, 130), (4, 120), (6, 125), (7, 129)]


def search_line(part, code, frequencies, done=1, no_clock=0, windows=WINDOWS):
    text = " ".join(f"{value:.9e}" for value in frequencies)
    listed = "".join(f" {window_code}:{count}" for window_code, count in windows)
    return (f"part {part} done {done} no_clock {no_clock} code {code} periods 188 windows {len(windows)}{listed} "
            f"f {text}")


FLAT = ladder(1.5e6, [1.02] * 31)


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def test_trim_error_known_values():
    frequencies = [2.07e6, 1.93e6, 4.0e6, 2.0e6]
    assert montecarlo.trim_error_pct(frequencies, 0) == pytest.approx(3.5)
    assert montecarlo.trim_error_pct(frequencies, 1) == pytest.approx(3.5)
    assert montecarlo.trim_error_pct(frequencies, 2) == pytest.approx(100.0)
    assert montecarlo.trim_error_pct(frequencies, 3) == pytest.approx(0.0)


def test_trim_error_code_outside_range():
    with pytest.raises(ValueError):
        montecarlo.trim_error_pct(FLAT, 32)


def test_largest_step_either_position():
    early = ladder(1.5e6, [1.03] + [1.01] * 30)
    late = ladder(1.5e6, [1.01] * 30 + [1.03])
    assert montecarlo.largest_step_pct(early) == pytest.approx(3.0)
    assert montecarlo.largest_step_pct(late) == pytest.approx(3.0)


def test_largest_step_falling_codes():
    falling = list(reversed(ladder(1.5e6, [1.01] * 10 + [1.03] + [1.01] * 20)))
    assert montecarlo.largest_step_pct(falling) == pytest.approx((1 - 1 / 1.03) * 100)


def test_largest_step_bad_input():
    with pytest.raises(ValueError):
        montecarlo.largest_step_pct([2.0e6])
    with pytest.raises(ValueError):
        montecarlo.largest_step_pct([2.0e6, 0.0, 2.1e6])


def test_closest_code():
    assert montecarlo.closest_code([1.9e6, 1.99e6, 2.02e6]) == 1
    assert montecarlo.closest_code([2.02e6, 1.99e6, 1.9e6]) == 1
    assert montecarlo.closest_code([1.98e6, 2.02e6]) == 0


def test_percentile_nearest_rank_either_order():
    values = [float(value) for value in range(1, 201)]
    assert montecarlo.percentile(values, 99) == 198.0
    assert montecarlo.percentile(list(reversed(values)), 99) == 198.0
    assert montecarlo.percentile([5.0, 1.0], 99) == 5.0
    with pytest.raises(ValueError):
        montecarlo.percentile([], 99)


def test_summary_worst_either_order():
    for values in ([0.5, 3.9, 1.0, 2.0], [2.0, 1.0, 3.9, 0.5]):
        stats = montecarlo.summary(values)
        assert stats["worst"] == 3.9
        assert stats["mean"] == pytest.approx(1.85)
        assert stats["sigma"] == pytest.approx(math.sqrt(sum((v - 1.85) ** 2 for v in values) / 3))


# -----------------------------------------------------------------------------
# Search log
# -----------------------------------------------------------------------------

def test_search_log_read():
    text = "\n".join([search_line(0, 14, FLAT), search_line(1, 9, FLAT, done=0), "parts 2"])
    parts = montecarlo.read_search(text, 2)
    assert [part["code"] for part in parts] == [14, 9]
    assert [part["done"] for part in parts] == [True, False]
    assert parts[0]["frequencies"][31] == pytest.approx(FLAT[31])


def test_search_log_windows_read():
    parts = montecarlo.read_search("\n".join([search_line(0, 7, FLAT), "parts 1"]), 1)
    assert parts[0]["windows"] == WINDOWS


@pytest.mark.parametrize("text", [
    search_line(0, 14, FLAT),                                                    # no closing line
    "\n".join([search_line(0, 14, FLAT).replace("windows 5", "windows 6"), "parts 1"]),  # a window short
    "\n".join([search_line(0, 14, FLAT).replace("16:140", "16-140"), "parts 1"]),       # garbled window
    "\n".join([search_line(0, 14, FLAT).replace("16:140", "32:140"), "parts 1"]),       # no such code
    "\n".join([search_line(0, 14, FLAT), "parts 2"]),                            # a part missing
    "\n".join([search_line(1, 14, FLAT), search_line(0, 14, FLAT), "parts 2"]),  # out of order
    "\n".join([search_line(0, 14, FLAT[:31]), "parts 1"]),                       # 31 codes
    "\n".join([search_line(0, 14, FLAT).replace("e+06", "x+06", 1), "parts 1"]),  # garbled number
    "\n".join([search_line(0, 14, FLAT), "tansy_model: no parameter file", "parts 1"]),
    "\n".join([search_line(0, 32, FLAT), "parts 1"]),                            # no such code
])
def test_search_log_rejected(text):
    with pytest.raises(ValueError):
        montecarlo.read_search(text, 2 if "parts 2" in text else 1)


# -----------------------------------------------------------------------------
# Picks from the windows
# -----------------------------------------------------------------------------

def test_choices_upper_nearer():
    picked = montecarlo.choices(WINDOWS)
    assert (picked["search"], picked["pair"], picked["controller"], picked["further"]) == (6, 7, 7, "none")


def test_choices_lower_nearer():
    windows = WINDOWS[:3] + [(6, 127), (7, 131)]
    picked = montecarlo.choices(windows)
    assert (picked["search"], picked["pair"], picked["controller"]) == (6, 6, 6)


def test_choices_tie_counted_again():
    windows = WINDOWS[:3] + [(6, 127), (7, 129), (7, 128)]
    picked = montecarlo.choices(windows)
    assert (picked["search"], picked["pair"], picked["controller"], picked["further"]) == (6, 6, 7, "tie")


def test_choices_code_zero():
    windows = [(16, 200), (8, 170), (4, 150), (2, 140), (1, 130), (0, 125)]
    picked = montecarlo.choices(windows)
    assert (picked["search"], picked["pair"], picked["controller"], picked["further"]) == (0, 1, 1, "zero")
    windows[-1] = (0, 127)
    assert montecarlo.choices(windows)["controller"] == 0


def test_choices_every_bit_kept():
    picked = montecarlo.choices([(16, 90), (24, 100), (28, 110), (30, 120), (31, 128)])
    assert (picked["search"], picked["controller"], picked["further"]) == (31, 31, "none")


@pytest.mark.parametrize("windows", [
    WINDOWS[:4],                                                   # four windows
    [(16, 140), (4, 130)] + WINDOWS[2:],                           # trial at the wrong code
    WINDOWS + [(7, 129)],                                          # sixth window without a tie
    WINDOWS[:3] + [(6, 127), (7, 129)],                            # tie without its window
    [(16, 200), (8, 170), (4, 150), (2, 140), (1, 130)],           # code 0 never counted
    [(16, 200), (8, 170), (4, 150), (2, 140), (1, 130), (1, 129)],  # sixth window at the wrong code
])
def test_choices_rejected(windows):
    with pytest.raises(ValueError):
        montecarlo.choices(windows)


def test_judge_controller_must_agree():
    part = montecarlo.read_search("\n".join([search_line(0, 6, FLAT), "parts 1"]), 1)[0]
    with pytest.raises(ValueError):
        montecarlo.judge(part)


# -----------------------------------------------------------------------------
# Kit text
# -----------------------------------------------------------------------------

STATISTICS = """
.param num_sigmas=3
.param  mc_rsh_rppd  = 'gauss(rsh_rppd_norm, 0.099,  num_sigmas)'
"""

CORNERS = """
.LIB res_typ
  .param rsh_rppd  = 260.0
.ENDL res_typ
.LIB res_wcs
  .param rsh_rppd  = 1.1*260.0
.ENDL res_wcs
"""


def test_kit_statistical_sigma():
    assert montecarlo.statistical_sigma(STATISTICS, "mc_rsh_rppd") == pytest.approx(0.033)
    with pytest.raises(SystemExit):
        montecarlo.statistical_sigma(STATISTICS, "mc_rsh_rhigh")


def test_kit_section_param():
    assert montecarlo.section_param(CORNERS, "res_typ", "rsh_rppd") == pytest.approx(260.0)
    assert montecarlo.section_param(CORNERS, "res_wcs", "rsh_rppd") == pytest.approx(286.0)
    with pytest.raises(SystemExit):
        montecarlo.section_param(CORNERS, "res_bcs", "rsh_rppd")


# -----------------------------------------------------------------------------
# DAC spreads
# -----------------------------------------------------------------------------

def test_spreads_shared_and_own():
    # first and second share +-1, each adds its own +-1 on other samples
    shared = [1, -1, 0, 0, 0, 0]
    first = [100 * (1 + 0.01 * (s + o)) for s, o in zip(shared, [0, 0, 1, -1, 0, 0])]
    second = [100 * (1 + 0.01 * (s + o)) for s, o in zip(shared, [0, 0, 0, 0, 1, -1])]
    total, common, own = dac_stats.spreads({"first": first, "second": second})
    assert common == pytest.approx(math.sqrt(0.02 / 5 * 1e-2), rel=1e-3)
    assert total["first"] == pytest.approx(math.sqrt(0.04 / 5 * 1e-2), rel=1e-3)
    assert own["first"] == pytest.approx(math.sqrt(0.02 / 5 * 1e-2), rel=1e-3)
    assert own["second"] == pytest.approx(own["first"])


def test_spreads_no_own_part_fails():
    values = [99.0, 101.0, 100.0, 100.5]
    with pytest.raises(SystemExit):
        dac_stats.spreads({"first": values, "second": list(values)})


def write_values(path, rows):
    with open(path, "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, sample, value in rows:
            handle.write(f"{row},typical sample {sample},{value},nA,schematic\n")


def full_rows(count):
    names = [row for row, _, _ in dac_stats.FIGURES] + ["settle"]
    return [(name, sample, 100.0 + sample) for name in names for sample in range(1, count + 1)]


def test_values_read(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, full_rows(3))
    values = dac_stats.samples(str(path), 3)
    assert values["bit4"] == [101.0, 102.0, 103.0]


def test_values_missing_sample(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, [row for row in full_rows(3) if row[:2] != ("bit2", 2)])
    with pytest.raises(SystemExit):
        dac_stats.samples(str(path), 3)


def test_values_garbled(tmp_path):
    path = tmp_path / "values.csv"
    rows = full_rows(2)
    rows[3] = (rows[3][0], rows[3][1], "nan")
    write_values(path, rows)
    with pytest.raises(SystemExit):
        dac_stats.samples(str(path), 2)
    write_values(path, full_rows(2) + [("base", 1, 7.0)])
    with pytest.raises(SystemExit):
        dac_stats.samples(str(path), 2)


# ----------------------------------------------------------------------------
# Unit instances
# ----------------------------------------------------------------------------

FINGERS = "XMbit4 bit4_d vbp vdd vdd sg13_lv_pmos w=4.8u l=20u ng=16 m=1"


def test_units_split():
    lines = units.split(FINGERS)
    assert len(lines) == 16
    assert lines[0] == "XMbit4_unit1 bit4_d vbp vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 m=1"
    assert lines[-1].startswith("XMbit4_unit16 bit4_d vbp vdd vdd ")


def test_units_keep_single_and_other_lines():
    single = "XMsel4 sum trim4_n bit4_d vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1"
    assert units.split(single) == [single]
    assert units.split("cw_sum sum vss 4.0f") == ["cw_sum sum vss 4.0f"]
    text, count = units.convert("\n".join([single, FINGERS.replace("ng=16", "ng=2")]))
    assert count == 2
    assert "w=2.4u" in text.splitlines()[1]


def test_units_refuse_copies_and_garbled_widths():
    with pytest.raises(ValueError):
        units.split(FINGERS.replace("m=1", "m=2"))
    with pytest.raises(ValueError):
        units.split(FINGERS.replace("w=4.8u", "w={wide}"))
