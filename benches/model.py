# =============================================================================
# model.py   Model parameters from block runs, against the whole macro
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import sys

from bench_io import ROOT, SPANS, cpu_seconds, hold_scale, measure, report, run_dir, waveform
from run_deck import environment, simulate

sys.path.insert(0, os.path.join(ROOT, "layout"))
import wires  # noqa: E402

CODES        = (0, 16, 31)
BITS         = (1, 2, 4, 8, 16)
SUPPLY_RANGE = (1.1, 1.32)
TEMP_RANGE   = (-40.0, 85.0)
CORE_NETS    = ("ramp1", "ramp2", "vref", "vbp", "set_n", "reset_n", "phi1_n", "phi2_n",
                "rst1", "rst2", "clk")

# forced ramps
# The slope of each code is guessed from the nominal current and 0.55 pF,
# because the delay is fitted against the slope that was applied, whatever
# the ramp's own capacitance turns out to be.
C_GUESS     = 0.55e-12
PEAK        = 0.62       # V, kept until the latch has moved
ENABLE      = 0.2e-6
START_END   = 2.7e-6     # bias settled, as in the range bench
LIFT        = 2.2e-6     # ramp 1 moves to mid-ramp for the current table
HOLD        = 0.4e-6     # each code of the current table
WINDOW      = 0.15e-6    # end of each hold that is averaged
PAIR_LEAD   = 0.2e-6     # both ramps at 0 V before a pair
RAMP_GAP    = 0.1e-6     # from one ramp's peak to the next ramp
FALL        = 5e-9
SKIP        = 5e-9       # start of a ramp left out of its charge
ARMED       = 0.05       # V, VREF above the first ramp before it counts
CORE_LEAD   = 2.7e-6     # start of the first window in the core run
CORE_SETTLE = 1.0e-6     # from a code change to its window
ROUNDING    = 1e-12      # s, the deck's rounding of its stop time
CORE_HOLD   = {0: 2.5e-6, 16: 1.9e-6, 31: 1.6e-6}   # windows, 3.3 periods at slow


class BenchError(Exception):
    """A block run or a figure that could not be made."""


# -----------------------------------------------------------------------------
# Extracted wiring
# -----------------------------------------------------------------------------

def wire_loads(path):
    """Lumped wiring of each core net in the extracted tansy_core, to VSS and to VDD.

    The couplings inside the leaf cells are the leaf netlists' own, so the
    lumps leave them out, as the schematic core's wire loads do.
    """
    inside, lines = False, []
    for line in open(path):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "tansy_core"
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0].startswith("C"):
            lines.append(line)
    try:
        loads = wires.core_loads(wires.wire_caps(lines))
    except wires.ParasiticError as error:
        raise BenchError(f"{path}: {error}") from error
    missing = [net for net in CORE_NETS if total(loads, net) <= 0]
    if missing:
        raise BenchError(f"no wire capacitance on {', '.join(missing)} in the tansy_core of {path}")
    return loads


def total(loads, net):
    """Whole wiring of one net, both supplies being AC ground."""
    return sum(loads.get(net, {}).values())


# -----------------------------------------------------------------------------
# Stimulus of the block runs
# -----------------------------------------------------------------------------

def guess_slope(code, iref):
    return iref * (40 + code) / 56 / C_GUESS


def code_pwl(steps, bit, vdd):
    """PWL of one trim bit from (time, code) steps, 1 ns edges, the first at 0 s."""
    level = vdd if steps[0][1] & bit else 0.0
    points = [(0.0, level)]
    for moment, code in steps[1:]:
        target = vdd if code & bit else 0.0
        if target != level:
            points += [(moment, level), (moment + 1e-9, target)]
            level = target
    return " ".join(f"{moment:.6e} {value:.4f}" for moment, value in points)


def stimulus(full, vdd, iref):
    """Trim and ramp sources with the timing of each segment.

    The full run holds every code of the current table after the start-up
    and forces ramp pairs at codes 0, 16 and 31. A short run, at another
    supply or temperature, keeps code 16 and one pair.
    """
    steps = [(0.0, 16)]
    holds = {16: START_END}
    moment = START_END
    if full:
        for code in (0,) + BITS[:-1] + (31,):
            steps.append((moment, code))
            moment += HOLD
            holds[code] = moment

    # Ramp 1 stays at 0 V through the start-up, as in the core, because a
    # ramp above the rising VREF would set the latch at once.
    ramp1 = [(0.0, 0.0), (LIFT, 0.0), (LIFT + RAMP_GAP, 0.2), (moment, 0.2), (moment + FALL, 0.0)]
    ramp2 = [(0.0, 0.0)]
    pairs = []
    for code in CODES if full else (16,):
        steps.append((moment, code))
        slope = guess_slope(code, iref)
        rise = PEAK / slope
        first = moment + PAIR_LEAD
        second = first + rise + RAMP_GAP
        ramp1 += [(first, 0.0), (first + rise, PEAK), (first + rise + FALL, 0.0)]
        ramp2 += [(second, 0.0), (second + rise, PEAK), (second + rise + FALL, 0.0)]
        pairs.append((code, slope, first, second, rise))
        moment = second + rise + RAMP_GAP
    stop = moment

    lines = [f".csparam stop = {stop:.6e}"]
    for index in range(5):
        lines.append(f"vt{index} trim{index}_drive 0 pwl({code_pwl(steps, 1 << index, vdd)})")
        lines.append(f"rt{index} trim{index}_drive trim{index} 2k")
    for name, points in (("vramp1 ramp1", ramp1), ("vramp2 ramp2", ramp2)):
        lines.append(f"{name} 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")")
    return lines, holds, pairs


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

# leaf instances, each port on the core net of its name unless mapped
LEAVES = (("xdac", "tansy_dac", {}),
          ("xcmp1", "tansy_comp", {"inp": "ramp1", "inn": "vref", "out": "set_n"}),
          ("xcmp2", "tansy_comp", {"inp": "ramp2", "inn": "vref", "out": "reset_n"}),
          ("xramp", "tansy_ramp", {}),
          ("xlat", "tansy_latch", {}),
          ("xrref", "tansy_rref", {}))


def leaf_lines(path):
    """Instance lines of the leaf blocks from their port lists in the netlist."""
    ports, lines = {}, []
    for line in open(path):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    for instance, cell, mapped in LEAVES:
        if cell not in ports:
            raise BenchError(f"no subcircuit {cell} in {path}")
        lines.append(f"{instance} " + " ".join(mapped.get(port, port) for port in ports[cell]) + f" {cell}")
    return lines


def block_run(name, full, vdd, temp, iref, loads):
    """Run the blocks at one condition; return currents, threshold, delays and charges."""
    folder = run_dir()
    lines, holds, pairs = stimulus(full, vdd, iref)
    lines += leaf_lines(environment("SIGNOFF_NETLIST"))
    lines += [f".param vdd = {vdd}", f".temp {temp}"]
    for net in CORE_NETS[2:]:
        lines.append(f"cw_{net} {net} vss {loads[net]['vss']:.4e}")
        if loads[net]["vdd"] > 0:
            lines.append(f"cv_{net} {net} vdd {loads[net]['vdd']:.4e}")
    with open(os.path.join(folder, f"{name}_stimulus.spice"), "w") as handle:
        handle.write("* generated by benches/model.py\n" + "\n".join(lines) + "\n")

    with open(os.path.join(ROOT, "benches", "model_blocks.sp")) as handle:
        title, _, body = handle.read().replace("$ROOT", ROOT).partition("\n")
    body = body.replace(".include model_stimulus.spice", f".include {name}_stimulus.spice")
    body = body.replace("wrdata blocks.txt", f"wrdata {name}.txt")
    head = f"{title}\n.include {environment('SIGNOFF_HEADER')}\n.include {environment('SIGNOFF_NETLIST')}\n"
    simulate(f"model_blocks.sp ({name})", head, body, stem=name)

    signals = ("v(en)", "v(vref)", "v(ramp1)", "v(ramp2)", "v(phi1_n)", "v(phi2_n)", "i(vramp1)", "i(vramp2)")
    time, en, vref, ramp1, ramp2, phi1, phi2, into1, into2 = waveform(f"{name}.txt", *signals)

    enabled = first(measure.crossings(time, en, vdd / 2, "rise"), "EN never rose")
    # The bias still settles after the boost's overshoot, and VREF and the
    # DAC's current follow it alike. Each code's current is therefore taken
    # against VREF in its own window and referred to VREF in the window of
    # the first code held.
    level = {code: measure.mean_between(time, vref, end - WINDOW, end) for code, end in holds.items()}
    threshold = level[min(holds, key=holds.get)]
    current = {code: measure.mean_between(time, into1, end - WINDOW, end) * threshold / level[code]
               for code, end in holds.items()}

    delays = {}
    for code, slope, start1, start2, rise in pairs:
        for side, (start, ramp, into, other) in enumerate(((start1, ramp1, into1, phi2), (start2, ramp2, into2, phi1))):
            difference = [a - b for a, b in zip(ramp, vref)]
            crossed = first([t for t in measure.crossings(time, difference, 0.0, "rise", hysteresis=0.02)
                             if start < t < start + rise], f"ramp {side + 1} never crossed VREF at code {code}")
            moved = first([t for t in measure.crossings(time, other, vdd / 2, "fall") if t > crossed],
                          f"the latch never moved after ramp {side + 1} at code {code}")
            if moved > start + rise:
                raise BenchError(f"the latch moved after the peak of ramp {side + 1} at code {code}")

            # charge into the ramp's devices: the DAC's current less the source's
            begin = start + SKIP
            swing = measure.value_at(time, ramp, crossed) - measure.value_at(time, ramp, begin)
            drawn = measure.mean_between(time, into, begin, crossed) * (crossed - begin)
            delivered = current[code] * measure.mean_between(time, vref, begin, crossed) / threshold
            charge = delivered * (crossed - begin) - drawn
            delays[(code, side)] = (slope, moved - crossed, charge / swing)

    return {"enabled": enabled, "current": current, "threshold": threshold, "delays": delays,
            "trace": (time, into1, vref)}


def first(values, message):
    if not values:
        raise BenchError(message)
    return values[0]


def start_time(run, capacitance):
    """EN to the start of a settled first ramp, from the DAC's current after EN.

    The first ramp crosses VREF where the charge delivered since EN reaches
    Ceff VREF(t), once VREF has risen above the ramp. The model's first edge
    is t_start plus a settled half period.
    """
    time, into, vref = run["trace"]
    charge, previous, below = 0.0, None, False
    for index, moment in enumerate(time):
        if moment < run["enabled"]:
            continue
        if previous is not None:
            charge += (moment - time[previous]) * (into[index] + into[previous]) / 2
            below = below or charge < capacitance * (vref[index] - ARMED)
            if below and charge >= capacitance * vref[index]:
                settled = capacitance * run["threshold"] / run["current"][16]
                return moment - run["enabled"] - settled
        previous = index
    raise BenchError("the first ramp never reached VREF in the start-up")


def fit_delay(points):
    """td = fixed + ramp sqrt(1 V/us / slope), least squares over the codes."""
    xs = [math.sqrt(1e6 / slope) for slope, _ in points]
    ys = [delay for _, delay in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    ramp = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - ramp * mean_x, ramp


# -----------------------------------------------------------------------------
# Whole macro
# -----------------------------------------------------------------------------

def core_windows():
    """Frequency window of each code in the core run, scaled to the corner."""
    scale, windows, start = hold_scale(), {}, CORE_LEAD
    for code in CODES:
        stop = start + CORE_HOLD[code] * scale
        windows[code] = (start, stop)
        start = stop + CORE_SETTLE
    return windows


def core_run():
    """Frequency of the whole macro at each code, the codes in turn after one EN step."""
    windows = core_windows()
    with open(os.path.join(ROOT, "benches", "model_core.sp")) as handle:
        title, _, body = handle.read().replace("$ROOT", ROOT).partition("\n")
    body, end, rest = body.rpartition("\n.end")
    body += (f"\n.param change16 = {windows[16][0] - CORE_SETTLE:.6e}  change31 = {windows[31][0] - CORE_SETTLE:.6e}"
             f"\n.csparam stop = {windows[31][1]:.6e}" + end + rest)
    head = f"{title}\n.include {environment('SIGNOFF_HEADER')}\n.include {environment('SIGNOFF_NETLIST')}\n"
    simulate("model_core.sp", head, body, stem="core")
    vdd = float(environment("SIGNOFF_VDD"))
    time, clk = waveform("core.txt", "v(clk)")
    # The last window ends with the transient, to the deck's rounding. A
    # transient that ended any earlier fails.
    if windows[31][1] - time[-1] > ROUNDING:
        raise BenchError(f"the core run ended at {time[-1]:.6e} s, before its last window at {windows[31][1]:.6e} s")
    return {code: measure.frequency(time, clk, vdd / 2, start=start, stop=min(stop, time[-1]), min_periods=2)
            for code, (start, stop) in windows.items()}


# -----------------------------------------------------------------------------
# Model in Icarus
# -----------------------------------------------------------------------------

def model_run(params, vdd, temp):
    folder = run_dir()
    image = os.path.join(folder, "model_tb.vvp")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image, os.path.join(ROOT, "benches", "model_tb.sv"),
                    os.path.join(ROOT, "rtl", "tansy_model.sv")], check=True)
    result = subprocess.run(["vvp", "-n", image, f"+params={params}", f"+vdd={vdd}", f"+temp={temp}"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    with open(os.path.join(folder, "model_tb.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "model_tb done" not in result.stdout:
        raise BenchError(f"the model testbench failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    frequency, first_edge = {}, {}
    for code in CODES:
        try:
            frequency[code] = float(figures[f"model_f_mhz_code{code}"]) * 1e6
            first_edge[code] = float(figures[f"model_first_edge_us_code{code}"]) * 1e-6
        except KeyError as error:
            raise BenchError(f"the model testbench printed no {error.args[0]}") from error
    return frequency, first_edge


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def far_end(value, ends):
    """The end of a range that lies farther from value."""
    return max(ends, key=lambda end: abs(end - value))


def table(reference, other, relative):
    """Three points and values, the reference point doubled on its open side."""
    if other > reference:
        return (reference, reference, other), (1.0, 1.0, relative)
    return (other, reference, reference), (relative, 1.0, 1.0)


def main():
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    iref = float(environment("SIGNOFF_IREF"))
    loads = wire_loads(environment("SIGNOFF_NETLIST"))

    # reference condition
    base = block_run("blocks", True, vdd, temp, iref, loads)
    current = base["current"]
    capacitance, delay = [], []
    for side in (0, 1):
        devices = [base["delays"][(code, side)][2] for code in CODES]
        capacitance.append(sum(devices) / len(devices) + total(loads, f"ramp{side + 1}"))
        delay.append(fit_delay([base["delays"][(code, side)][:2] for code in CODES]))
        for code in CODES:
            slope, td, device = base["delays"][(code, side)]
            report(f"td{side + 1}_ns_code{code}", td * 1e9, 3)
            report(f"c_devices{side + 1}_ff_code{code}", device * 1e15, 2)
    t_start = start_time(base, capacitance[0])

    # supply and temperature
    supply_far, temp_far = far_end(vdd, SUPPLY_RANGE), far_end(temp, TEMP_RANGE)
    at_supply = block_run("blocks_vdd", False, supply_far, temp, iref, loads)
    at_temp = block_run("blocks_temp", False, vdd, temp_far, iref, loads)

    def relative(run, what):
        if what == "ich":
            return run["current"][16] / current[16]
        if what == "vref":
            return run["threshold"] / base["threshold"]
        ratios = [run["delays"][(16, side)][1] / base["delays"][(16, side)][1] for side in (0, 1)]
        return sum(ratios) / 2

    params = [("i_base", current[0])]
    params += [(f"i_bit{index}", current[bit] - current[0]) for index, bit in enumerate(BITS)]
    params += [("vref", base["threshold"]), ("c_ramp1", capacitance[0]), ("c_ramp2", capacitance[1]),
               ("td_fixed1", delay[0][0]), ("td_fixed2", delay[1][0]),
               ("td_ramp1", delay[0][1]), ("td_ramp2", delay[1][1]), ("t_start", t_start)]
    supply_at = temp_at = None
    for what in ("ich", "vref", "td"):
        supply_at, supply_values = table(vdd, supply_far, relative(at_supply, what))
        temp_at, temp_values = table(temp, temp_far, relative(at_temp, what))
        params += [(f"{what}_vdd", supply_values), (f"{what}_temp", temp_values)]
    params += [("vdd_at", supply_at), ("temp_at", temp_at)]

    path = os.path.join(run_dir(), "tansy_model.params")
    with open(path, "w") as handle:
        handle.write(f"# generated by benches/model.py from block runs at {environment('SIGNOFF_CORNER')}\n")
        for name, value in params:
            values = value if isinstance(value, tuple) else (value,)
            handle.write(f"{name:<10} " + " ".join(f"{number:.6e}" for number in values) + "\n")

    # comparison
    transistors = core_run()
    model, first_edge = model_run(path, vdd, temp)
    worst = 0.0
    for code in CODES:
        error = (model[code] / transistors[code] - 1) * 100
        worst = max(worst, abs(error))
        report(f"f_model_mhz_code{code}", model[code] / 1e6, 4)
        report(f"f_core_mhz_code{code}", transistors[code] / 1e6, 4)
        report(f"error_pct_code{code}", error, 3)
    report("ich_ua_code0", current[0] * 1e6, 5)
    report("ich_ua_code31", current[31] * 1e6, 5)
    report("ich_sum_error_pct_code31",
           ((current[0] + sum(current[bit] - current[0] for bit in BITS)) / current[31] - 1) * 100, 3)
    report("vref_v", base["threshold"], 5)
    report("c_ramp1_ff", capacitance[0] * 1e15, 2)
    report("c_ramp2_ff", capacitance[1] * 1e15, 2)
    report("t_start_us", t_start * 1e6, 4)
    report("model_first_edge_us_code16", first_edge[16] * 1e6, 4)

    simulated = sum(SPANS.values()) * 1e6
    cpu = sum(cpu_seconds(f"{stem}.log") for stem in ("blocks", "blocks_vdd", "blocks_temp", "core"))
    report("sim_us", simulated, 2)
    report("cpu_s", cpu, 1)
    report("error_pct", worst, 3)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"model bench: {error}")
