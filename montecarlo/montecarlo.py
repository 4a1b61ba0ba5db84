# =============================================================================
# montecarlo.py   Trim search over virtual parts of the model
# =============================================================================

import argparse
import math
import os
import random
import re
import subprocess
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TARGET_HZ       = 2.0e6
TRIM_LIMIT_PCT  = 3.5      # specification, error after the trim search
STEP_LIMIT_PCT  = 2.5      # specification, largest step between adjacent codes
CODES           = 32
BITS            = 5
PERCENTILE      = 99

# the model's parameters that each part redraws
DRAWN = ("i_base", "i_bit0", "i_bit1", "i_bit2", "i_bit3", "i_bit4", "vref", "c_ramp1", "c_ramp2")

SOURCES = ("montecarlo/tansy_mc_tb.sv", "rtl/tansy_model.sv", "rtl/tansy_trim.sv")


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def trim_error_pct(frequencies, code, target=TARGET_HZ):
    """|f(code) / target - 1| in percent."""
    if not 0 <= code < len(frequencies):
        raise ValueError(f"code {code} outside 0 to {len(frequencies) - 1}")
    return abs(frequencies[code] / target - 1) * 100


def largest_step_pct(frequencies):
    """Largest |f(c + 1) / f(c) - 1| over adjacent codes, in percent."""
    if len(frequencies) < 2:
        raise ValueError("a step needs two codes or more")
    if any(not value > 0 for value in frequencies):
        raise ValueError("every frequency must be positive")
    return max(abs(high / low - 1) * 100 for low, high in zip(frequencies, frequencies[1:]))


def closest_code(frequencies, target=TARGET_HZ):
    """The code whose frequency lies closest to the target, the lower one on a tie."""
    return min(range(len(frequencies)), key=lambda code: (abs(frequencies[code] - target), code))


def percentile(values, share):
    """Nearest-rank percentile."""
    if not values:
        raise ValueError("no values")
    ordered = sorted(values)
    rank = max(1, math.ceil(share / 100 * len(ordered)))
    return ordered[rank - 1]


def summary(values):
    """Mean, sample sigma, the percentile and the worst (largest) value."""
    if len(values) < 2:
        raise ValueError("a summary needs two values or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean": mean, "sigma": sigma, "three_sigma": mean + 3 * sigma,
            "percentile": percentile(values, PERCENTILE), "worst": max(values)}


# -----------------------------------------------------------------------------
# Search log
# -----------------------------------------------------------------------------

PART_LINE = re.compile(r"part (\d+) done ([01]) no_clock ([01]) code (\d+) periods (\d+) "
                       r"windows (\d+)((?: \d+:\d+)*) f((?: \S+){%d})" % CODES)

TARGET_COUNT = 128         # edges of both kinds in 32 tester periods at 2.00 MHz
TRIALS       = 5


def read_search(text, count):
    """Each part's result from the testbench's output, in part order."""
    parts, closing = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        found = PART_LINE.fullmatch(line)
        if found:
            if closing is not None:
                raise ValueError(f"line {number}: a part after the closing line")
            part, done, no_clock, code, periods, count_windows = (int(value) for value in found.groups()[:6])
            if part != len(parts):
                raise ValueError(f"line {number}: part {part} where part {len(parts)} was due")
            if code >= CODES:
                raise ValueError(f"line {number}: code {code}")
            windows = [tuple(int(value) for value in pair.split(":")) for pair in found.group(7).split()]
            if len(windows) != count_windows:
                raise ValueError(f"line {number}: {len(windows)} windows listed, {count_windows} counted")
            if any(window_code >= CODES for window_code, _ in windows):
                raise ValueError(f"line {number}: a window at a code above {CODES - 1}")
            try:
                frequencies = [float(value) for value in found.group(8).split()]
            except ValueError:
                raise ValueError(f"line {number}: a frequency is not a number")
            if any(not (math.isfinite(value) and value > 0) for value in frequencies):
                raise ValueError(f"line {number}: a frequency is not positive")
            parts.append({"done": bool(done), "no_clock": bool(no_clock), "code": code,
                          "periods": periods, "windows": windows, "frequencies": frequencies})
            continue
        closed = re.fullmatch(r"parts (\d+)", line)
        if closed and closing is None:
            closing = int(closed.group(1))
            continue
        raise ValueError(f"line {number} not understood: {line[:120]!r}")
    if closing is None:
        raise ValueError("the testbench did not reach its closing line")
    if closing != count or len(parts) != count:
        raise ValueError(f"{len(parts)} parts reported and {closing} closed, {count} drawn")
    return parts


def nearer_upper(lower, upper):
    """True when the upper code's count lies nearer the target than the lower code's."""
    return abs(upper - TARGET_COUNT) < abs(lower - TARGET_COUNT)


def choices(windows):
    """The codes that three rules would pick from one search's windows.

    windows lists (code, count) in order. 'search' is the code of the five
    trials alone, 'pair' the nearer of it and the next code up from their
    counts in the trials with the lower code on a tie, and 'controller' the
    same with the upper code counted again on a tie. Code 0 is never tried,
    so a search that ends there counts it in a sixth window for both rules.
    """
    if len(windows) < TRIALS:
        raise ValueError(f"{len(windows)} windows, at least {TRIALS} expected")
    code, mask, counts = 16, 16, {}
    for trial, (window_code, count) in enumerate(windows[:TRIALS]):
        if window_code != code:
            raise ValueError(f"trial {trial + 1} at code {window_code}, {code} expected from the counts")
        counts[code] = count
        if count > TARGET_COUNT:
            code &= ~mask
        mask >>= 1
        code |= mask
    further = windows[TRIALS:]
    if len(further) > 1:
        raise ValueError(f"{len(windows)} windows, at most {TRIALS + 1} expected")

    result = {"search": code}
    if code == CODES - 1:
        wanted = None
        result["pair"] = result["controller"] = code
    elif code == 0:
        wanted = 0
        if further and further[0][0] == 0:
            upper = nearer_upper(further[0][1], counts[1])
            result["pair"] = result["controller"] = int(upper)
    else:
        lower, upper = counts[code], counts[code + 1]
        tie = abs(upper - TARGET_COUNT) == abs(lower - TARGET_COUNT)
        wanted = code + 1 if tie else None
        result["pair"] = code + int(nearer_upper(lower, upper))
        if tie and further and further[0][0] == code + 1:
            result["controller"] = code + int(nearer_upper(lower, further[0][1]))
        elif not tie:
            result["controller"] = result["pair"]
    if [window_code for window_code, _ in further] != ([] if wanted is None else [wanted]):
        raise ValueError(f"further windows at {[window_code for window_code, _ in further]}, "
                         f"{'none' if wanted is None else wanted} expected")
    result["further"] = "none" if wanted is None else "zero" if wanted == 0 else "tie"
    return result


def judge(part):
    """Figures of one part."""
    frequencies = part["frequencies"]
    best = closest_code(frequencies)
    picked = choices(part["windows"])
    if picked["controller"] != part["code"]:
        raise ValueError(f"the windows give code {picked['controller']}, the controller ended at {part['code']}")
    return {"error": trim_error_pct(frequencies, part["code"]), "step": largest_step_pct(frequencies),
            "closest": best == part["code"],
            "bracket": frequencies[0] < TARGET_HZ < frequencies[-1],
            "search_error": trim_error_pct(frequencies, picked["search"]),
            "search_closest": best == picked["search"],
            "pair_error": trim_error_pct(frequencies, picked["pair"]),
            "pair_closest": best == picked["pair"],
            "further": picked["further"], "windows": len(part["windows"])}


# -----------------------------------------------------------------------------
# Kit figures
# -----------------------------------------------------------------------------

def kit_text(kit, name):
    path = os.path.join(kit, "libs.tech", "ngspice", "models", name)
    if not os.path.isfile(path):
        raise SystemExit(f"no kit model file {path}")
    return open(path).read()


def number(text):
    """A kit value, a number or a product of numbers."""
    if not re.fullmatch(r"[0-9.eE+\-]+(\s*\*\s*[0-9.eE+\-]+)*", text.strip()):
        raise SystemExit(f"not a kit value: {text!r}")
    return math.prod(float(factor) for factor in text.split("*"))


def section_param(text, section, name):
    """A .param of one .LIB section of a corner file."""
    block = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL\s+{section}\s*$", text, re.M | re.S | re.I)
    if not block:
        raise SystemExit(f"no kit section {section}")
    value = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", block.group(1), re.M)
    if not value:
        raise SystemExit(f"no {name} in kit section {section}")
    return number(value.group(1))


def statistical_sigma(text, name):
    """Relative one-sigma spread of a gauss() parameter of a statistical file."""
    sigmas = re.search(r"^\s*\.param\s+num_sigmas\s*=\s*(\S+)\s*$", text, re.M)
    spread = re.search(rf"^\s*\.param\s+{name}\s*=\s*'gauss\(\w+,\s*([0-9.eE+\-]+),\s*num_sigmas\)'", text, re.M)
    if not sigmas or not spread:
        raise SystemExit(f"no gauss() spread of {name} in the kit's statistical file")
    return number(spread.group(1)) / number(sigmas.group(1))


def kit_spreads(kit):
    """Global resistor and capacitor spreads, and the MIM mismatch constant."""
    resistor_stat = kit_text(kit, "resistors_stat.lib")
    resistor_corner = kit_text(kit, "cornerRES.lib")
    capacitor_stat = kit_text(kit, "capacitors_stat.lib")
    capacitor_corner = kit_text(kit, "cornerCAP.lib")
    capacitor_mismatch = kit_text(kit, "capacitors_mod_mismatch.lib")

    typical = section_param(resistor_corner, "res_typ", "rsh_rppd")
    carea = section_param(capacitor_corner, "cap_typ", "cap_carea")
    spreads = {
        "rsh": statistical_sigma(resistor_stat, "mc_rsh_rppd"),
        "rsh_wcs": section_param(resistor_corner, "res_wcs", "rsh_rppd") / typical - 1,
        "rsh_bcs": section_param(resistor_corner, "res_bcs", "rsh_rppd") / typical - 1,
        "carea": statistical_sigma(capacitor_stat, "mc_cap_carea"),
        "carea_wcs": section_param(capacitor_corner, "cap_wcs", "cap_carea") / carea - 1,
        "carea_bcs": section_param(capacitor_corner, "cap_bcs", "cap_carea") / carea - 1,
        "cj": carea,
    }

    # cap_cmim scales its area capacitance by 1 + (agauss(1, s) - 1) / sqrt(area in um2)
    cmim = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", capacitor_mismatch, re.M | re.S | re.I)
    if not cmim:
        raise SystemExit("no cap_cmim in the kit's capacitor mismatch file")
    local = re.search(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+\-]+),", cmim.group(1))
    if not local or "/sqrt(l*w*1e12)" not in cmim.group(1).replace(" ", ""):
        raise SystemExit("the kit's cap_cmim mismatch has another form than 1 + s / sqrt(area)")
    spreads["mim_unit"] = number(local.group(1))
    return spreads


def si(text):
    """A SPICE length such as 17.6u, in metres."""
    found = re.fullmatch(r"([0-9.eE+\-]+)([munp]?)", text)
    if not found:
        raise SystemExit(f"not a length: {text!r}")
    return float(found.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[found.group(2)]


def ramp_capacitors(path):
    """Width and length in um of the two timing capacitors of tansy_ramp."""
    if not os.path.isfile(path):
        raise SystemExit(f"no ramp netlist {path}")
    text = open(path).read()
    sizes = []
    for name, node in (("XC1", "ramp1"), ("XC2", "ramp2")):
        found = re.search(rf"^{name}\s+{node}\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s+m=1\s*$", text, re.M)
        if not found:
            raise SystemExit(f"no cap_cmim {name} on {node} in {path}")
        sizes.append((si(found.group(1)) * 1e6, si(found.group(2)) * 1e6))
    return sizes


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_params(path):
    """The nominal parameter file as lines, and the first value of each name."""
    if not os.path.isfile(path):
        raise SystemExit(f"no parameter file {path}")
    lines = open(path).read().splitlines()
    values = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values[fields[0]] = float(fields[1])
        except (IndexError, ValueError):
            raise SystemExit(f"{path}: no value in {line!r}")
    missing = [name for name in DRAWN if name not in values]
    if missing:
        raise SystemExit(f"{path} lacks {', '.join(missing)}")
    return lines, values


def read_dac(path):
    """Shared and own sigmas of the DAC run, as fractions."""
    if not os.path.isfile(path):
        raise SystemExit(f"no DAC spread file {path}")
    found, header = {}, {}
    for line in open(path):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] in ("i_base", "i_bit0", "i_bit1", "i_bit2", "i_bit3", "i_bit4", "vref"):
            if len(fields) != 5:
                raise SystemExit(f"{path}: {line.strip()!r}")
            found[fields[0]] = {"mean": float(fields[1]), "unit": fields[2], "total": float(fields[3]) / 100,
                                "own": float(fields[4]) / 100}
        else:
            header[fields[0]] = fields[1:]
    for name in ("samples", "seeds", "libraries", "shared_sigma_pct"):
        if name not in header:
            raise SystemExit(f"{path} has no {name} line")
    if len(found) != 7:
        raise SystemExit(f"{path} holds {len(found)} of 7 figures")
    return {"figures": found, "shared": float(header["shared_sigma_pct"][0]) / 100,
            "samples": int(header["samples"][0]), "seeds": header["seeds"], "libraries": header["libraries"]}


# -----------------------------------------------------------------------------
# Parts
# -----------------------------------------------------------------------------

def draw_parts(nominal, dac, kit, capacitors, count, seed):
    """Drawn values of each part, in a fixed order of draws."""
    generator = random.Random(seed)
    areas = [width * length for width, length in capacitors]
    area_part = [kit["cj"] * area / nominal[name] for area, name in zip(areas, ("c_ramp1", "c_ramp2"))]
    if any(not 0 < share <= 1 for share in area_part):
        raise SystemExit(f"the MIM area capacitance is {area_part} of c_ramp1 and c_ramp2")
    figures = dac["figures"]

    parts = []
    for _ in range(count):
        shared = 1 + dac["shared"] * generator.gauss(0, 1)
        drawn = {}
        for name in ("i_base", "i_bit0", "i_bit1", "i_bit2", "i_bit3", "i_bit4"):
            drawn[name] = nominal[name] * shared * (1 + figures[name]["own"] * generator.gauss(0, 1))
        mirror = shared * (1 + figures["vref"]["own"] * generator.gauss(0, 1))
        sheet = 1 + kit["rsh"] * generator.gauss(0, 1)
        drawn["vref"] = nominal["vref"] * mirror * sheet
        carea = kit["carea"] * generator.gauss(0, 1)
        for index, name in enumerate(("c_ramp1", "c_ramp2")):
            local = kit["mim_unit"] / math.sqrt(areas[index]) * generator.gauss(0, 1)
            drawn[name] = nominal[name] * (1 + area_part[index] * (carea + local))
        parts.append(drawn)
    return parts, area_part


def write_part(path, lines, drawn, header):
    out = [f"# {header}"]
    for line in lines:
        fields = line.split()
        if fields and fields[0] in drawn:
            out.append(f"{fields[0]:<10} {drawn[fields[0]]:.9e}")
        else:
            out.append(line)
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


def run_search(folder, parts_folder, count):
    """Compile the testbench and run every part's search; return its output."""
    for tool in ("iverilog", "vvp"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            raise SystemExit(f"{tool} not found")
    image = os.path.join(folder, "tansy_mc_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image,
                               *(os.path.join(ROOT, source) for source in SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        raise SystemExit("iverilog failed")
    log = os.path.join(folder, "search.log")
    with open(log, "w") as output:
        ran = subprocess.run(["vvp", "-n", image, f"+parts={parts_folder}", f"+count={count}"],
                             stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = open(log).read()
    if ran.returncode != 0:
        sys.stdout.write(text[-2000:])
        raise SystemExit(f"vvp exit status {ran.returncode}")
    return text


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def percent(value, digits=3):
    return f"{value * 100:.{digits}f} %"


def write_record(path, context, kit, dac, area_part, capacitors, figures, results):
    count = len(results)
    errors = [figure["error"] for figure in figures]
    steps = [figure["step"] for figure in figures]
    codes = [result["code"] for result in results]
    unfinished = sum(not result["done"] for result in results)
    stopped = sum(result["no_clock"] for result in results)
    unbracketed = sum(not figure["bracket"] for figure in figures)
    elsewhere = sum(not figure["closest"] for figure in figures)
    width, length = capacitors[0]
    dac_figures = dac["figures"]

    spread_rows = [
        ("Shared mirror term", percent(dac["shared"]), "i_base, every i_bit and vref together",
         "DAC mismatch run, mean relative covariance over all pairs of figures"),
        *((name, percent(dac_figures[name]["own"]), name,
           f"DAC mismatch run, {percent(dac_figures[name]['total'])} in all") for name in
          ("i_base", "i_bit0", "i_bit1", "i_bit2", "i_bit3", "i_bit4")),
        ("VREF branch and resistor", percent(dac_figures["vref"]["own"]), "vref",
         f"DAC mismatch run, {percent(dac_figures['vref']['total'])} in all"),
        ("rppd sheet resistance", percent(kit["rsh"], 2), "vref",
         f"kit, mc_rsh_rppd of res_typ_stat (res_wcs {kit['rsh_wcs'] * 100:+.1f} %, "
         f"res_bcs {kit['rsh_bcs'] * 100:+.1f} %)"),
        ("MIM area capacitance", percent(kit["carea"], 2), "c_ramp1 and c_ramp2 together",
         f"kit, mc_cap_carea of cap_typ_stat (cap_wcs {kit['carea_wcs'] * 100:+.1f} %, "
         f"cap_bcs {kit['carea_bcs'] * 100:+.1f} %)"),
        ("MIM mismatch", percent(kit["mim_unit"] / math.sqrt(width * length)), "c_ramp1 and c_ramp2 each",
         f"kit, cap_carea_mm of cap_cmim, {kit['mim_unit'] * 100:g} % over the root of the area in um2"),
    ]
    def row(name, values, limit):
        stats = summary(values)
        return (name, f"{stats['mean']:.3f}", f"{stats['sigma']:.3f}", f"{stats['three_sigma']:.3f}",
                f"{stats['percentile']:.3f}", f"{stats['worst']:.3f}", f"{limit}",
                str(sum(value > limit for value in values)))

    result_rows = [row("Trim error", errors, TRIM_LIMIT_PCT), row("Largest step", steps, STEP_LIMIT_PCT)]
    rule_rows = [
        ("Controller, as built", *row("", errors, TRIM_LIMIT_PCT)[1:4], str(count - elsewhere)),
        ("Pair, lower code on a tie", *row("", [figure["pair_error"] for figure in figures], TRIM_LIMIT_PCT)[1:4],
         str(sum(figure["pair_closest"] for figure in figures))),
        ("Search code without a pick", *row("", [figure["search_error"] for figure in figures],
                                            TRIM_LIMIT_PCT)[1:4],
         str(sum(figure["search_closest"] for figure in figures))),
    ]
    further_zero = sum(figure["further"] == "zero" for figure in figures)
    further_tie = sum(figure["further"] == "tie" for figure in figures)
    periods = [result["periods"] for result in results]
    libraries = ", ".join(dac["libraries"])

    method = (
        f"{count} virtual parts of the real-number model were drawn with seed {context['seed']}, starting "
        f"from the nominal parameter file {context['params']}. Each part's trim search ran with tansy_trim "
        "against tansy_model at 1.2 V and 27 C, in one Icarus run that loads each part's parameter file in "
        "turn and resets the controller. The trim error is that of the model's steady-state frequency at "
        "the code found, and the largest step is taken over all 32 codes of the same part. Every figure in "
        f"this record comes from the model. {context['origin']}")
    sources = (
        "The DAC spreads come from a DC mismatch run of the tansy_dac schematic on transistors, with every "
        "finger device split into one instance a finger by montecarlo/units.py so that each drawn unit "
        "carries its own width error, at typical, "
        f"1.2 V and 27 C ({dac['samples']} samples, signoff seeds {dac['seeds'][0]} to {dac['seeds'][1]}, "
        f"kit sections {libraries}). The bench sink fed 1 uA, both ramp nodes were held at 0.2 V and VREF "
        "was loaded by tansy_rref. Every output copies the one IBIAS diode, so the shared term is drawn "
        "once per part for all of them and each figure adds its own independent term. The area capacitance "
        f"is {area_part[0] * 100:.1f} % of c_ramp1 and {area_part[1] * 100:.1f} % of c_ramp2 (two cap_cmim "
        f"of {width:g} by {length:g} um), and only that share is scaled by the capacitor spreads.")
    left_out = (
        "MOS process spread, comparator offset and delay mismatch, the delay parameters, the start-up time, "
        "supply and temperature are not drawn.")
    others = (
        f"The search did not end within 300 tester periods on {unfinished} parts and set no_clock on "
        f"{stopped}. On {unbracketed} parts codes 0 and 31 did not bracket 2.00 MHz, and on {elsewhere} "
        "parts the search ended on another code than the one closest to 2.00 MHz. The codes found range "
        f"from {min(codes)} to {max(codes)}. A sixth window ran on {further_tie} parts after a tie and on "
        f"{further_zero} at code 0, and done came {min(periods)} to {max(periods)} tester periods after "
        "the reset release.")
    rules = (
        "The same windows give the codes that two simpler rules would have picked, shown below in percent "
        "beside the controller's. The search code is the code of the five trials alone, and the pair "
        "takes the nearer of it and the next code up from their counts in the trials, keeping the lower "
        "code on a tie where the controller counts the upper code again. The trim error at three sigma "
        "is the mean plus three sample sigmas.")

    def fill(paragraph):
        return textwrap.fill(paragraph, width=100, break_on_hyphens=False)

    text = "\n".join([
        ".. generated by montecarlo/montecarlo.py, run by `make montecarlo`; do not edit",
        "",
        "=================",
        "TANSY Monte Carlo",
        "=================",
        "",
        "1 Method",
        "========",
        "",
        fill(method),
        "",
        f"The record was made on commit {context['commit']} by the command below.",
        "",
        "::",
        "",
        f"    {context['command']}",
        "",
        fill(sources),
        "",
        "The spreads drawn for each part are listed below, as relative one-sigma values.",
        "",
        table(("Term", "Sigma", "Drawn for", "Source"), spread_rows),
        "",
        fill(left_out),
        "",
        "2 Results",
        "=========",
        "",
        fill(f"The distributions over the {count} parts are given below in percent. The {PERCENTILE}th "
             "percentile is the nearest-rank value, and the limits are the specification's."),
        "",
        table(("Figure", "Mean", "Sigma", "Mean + 3 sigma", f"{PERCENTILE}th percentile", "Worst", "Limit",
               "Parts above"), result_rows),
        "",
        fill(others),
        "",
        fill(rules),
        "",
        table(("Rule", "Mean", "Sigma", "Mean + 3 sigma", "Parts at the nearest code"), rule_rows),
        "",
        ".. image:: montecarlo.png",
        "   :alt: Histograms of the trim error and of the largest step over the parts",
        ""])
    with open(path, "w") as handle:
        handle.write(text)


def write_plot(path, figures, count, seed):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    errors = [figure["error"] for figure in figures]
    steps = [figure["step"] for figure in figures]
    figure, axes = plot.subplots(1, 2, figsize=(7.0, 2.6), dpi=90)
    for axis, values, limit, label in ((axes[0], errors, TRIM_LIMIT_PCT, "Trim error (%)"),
                                       (axes[1], steps, STEP_LIMIT_PCT, "Largest step (%)")):
        axis.hist(values, bins=40, color="0.45")
        axis.axvline(limit, color="black", linestyle="--", linewidth=1)
        axis.set_xlabel(label)
        axis.set_ylabel("Parts")
        axis.tick_params(labelsize=8)
    figure.suptitle(f"Model, {count} parts, seed {seed} (generated by montecarlo/montecarlo.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plot.close(figure)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Trim search over virtual parts of the model")
    parser.add_argument("--params", required=True, help="nominal model parameter file")
    parser.add_argument("--dac", required=True, help="spread file of the DAC mismatch run")
    parser.add_argument("--kit", required=True, help="the PDK's folder")
    parser.add_argument("--ramp", required=True, help="netlist of tansy_ramp")
    parser.add_argument("--parts", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", required=True, help="build folder")
    parser.add_argument("--record", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--command", required=True, help="the command, for the record")
    parser.add_argument("--commit", required=True, help="the commit, for the record")
    args = parser.parse_args()
    if args.parts < 2:
        raise SystemExit("at least two parts are needed")

    lines, nominal = read_params(args.params)
    dac = read_dac(args.dac)
    kit = kit_spreads(args.kit)
    capacitors = ramp_capacitors(args.ramp)
    parts, area_part = draw_parts(nominal, dac, kit, capacitors, args.parts, args.seed)

    # part files
    folder = os.path.abspath(args.out)
    parts_folder = os.path.join(folder, "parts")
    os.makedirs(parts_folder, exist_ok=True)
    for stale in os.listdir(parts_folder):
        os.remove(os.path.join(parts_folder, stale))
    for index, drawn in enumerate(parts):
        write_part(os.path.join(parts_folder, f"part{index:04d}.params"), lines, drawn,
                   f"part {index}, generated by montecarlo/montecarlo.py from {args.params}, seed {args.seed}")

    # searches
    try:
        results = read_search(run_search(folder, parts_folder, args.parts), args.parts)
        figures = [judge(result) for result in results]
    except ValueError as problem:
        raise SystemExit(f"search log: {problem}")

    with open(os.path.join(folder, "parts.csv"), "w") as handle:
        handle.write("part,code,done,no_clock,error_pct,step_pct,closest,bracket\n")
        for index, (result, figure) in enumerate(zip(results, figures)):
            handle.write(f"{index},{result['code']},{int(result['done'])},{int(result['no_clock'])},"
                         f"{figure['error']:.4f},{figure['step']:.4f},{int(figure['closest'])},"
                         f"{int(figure['bracket'])}\n")

    heading = next((line.lstrip("#").strip() for line in lines if line.startswith("#") and line.lstrip("#").strip()),
                   None)
    origin = (f"The parameter file's first comment reads \"{heading}\"." if heading
              else "The parameter file carries no comment.")
    context = {"seed": args.seed, "params": args.params, "command": args.command, "commit": args.commit,
               "origin": origin}
    write_record(args.record, context, kit, dac, area_part, capacitors, figures, results)
    write_plot(args.plot, figures, args.parts, args.seed)

    errors = [figure["error"] for figure in figures]
    steps = [figure["step"] for figure in figures]
    print(f"parts = {args.parts}")
    for name, values, limit in (("trim_error", errors, TRIM_LIMIT_PCT), ("max_step", steps, STEP_LIMIT_PCT)):
        stats = summary(values)
        print(f"{name}_mean_pct = {stats['mean']:.4f}")
        print(f"{name}_sigma_pct = {stats['sigma']:.4f}")
        print(f"{name}_three_sigma_pct = {stats['three_sigma']:.4f}")
        print(f"{name}_p{PERCENTILE}_pct = {stats['percentile']:.4f}")
        print(f"{name}_worst_pct = {stats['worst']:.4f}")
        print(f"{name}_above_limit = {sum(value > limit for value in values)}")
    print(f"unfinished = {sum(not result['done'] for result in results)}")


if __name__ == "__main__":
    main()
