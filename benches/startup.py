# =============================================================================
# startup.py   First edge, settling, bias state and boost pulses of each start-up
# =============================================================================

import sys

from bench_io import measure, report, report_cost, supply, waveform

SIGNALS = {
    "vdd":   "v(vdd)",
    "clk":   "v(clk)",
    "en":    "v(xfix.en)",
    "vref":  "v(xfix.xdut.vref)",
    "vbp":   "v(xfix.xdut.xcore.vbp)",
    "vbpc":  "v(xfix.xdut.xcore.xdac_vbpc)",
    "boost": "v(xfix.xdut.xcore.xdac_boost)",
    "ibias": "i(v.xfix.xsink.vsink)",
    "probe": "v(rprobe)",
}
REFERENCE = "@i.xfix.xsink.iref_source[current]"    # the sink's reference, late case only
STATE = ("vref", "vbp", "vbpc")

SUPPLY_LOW    = 1.1       # bottom of the supply range (V)
SUPPLY_SLACK  = 1e-4      # lets a ramp that ends exactly at 1.1 V count (V)
STEADY        = 4         # last periods of an EN step that define steady state
BRANCH_AT     = 300e-9    # DR-2 probe time after EN
PROBE_CURRENT = 1e-6      # ideal source into the second resistor
DROPS         = ("drop50", "drop200", "drop1000")
ARRIVAL       = 1e-3      # fraction of its final value at which the late reference counts as started


class CaseError(Exception):
    """A start-up case that gave no figure."""


# -----------------------------------------------------------------------------
# Waveforms and segments
# -----------------------------------------------------------------------------

def load(name, *extra):
    """Time and every saved signal of one transient, with extra columns under their own names."""
    values = waveform(name, *SIGNALS.values(), *extra)
    trace = dict(zip(list(SIGNALS) + list(extra), values[1:]))
    trace["time"] = values[0]
    return trace


def supply_in_range(trace):
    """First moment at which the supply is at 1.1 V or more."""
    level = SUPPLY_LOW - SUPPLY_SLACK
    if trace["vdd"][0] >= level:
        return trace["time"][0]
    crossings = measure.crossings(trace["time"], trace["vdd"], level, "rise", hysteresis=0.0)
    if not crossings:
        raise CaseError(f"the supply never reaches {SUPPLY_LOW} V")
    return crossings[0]


def enable_edges(trace, edge):
    """EN crossings of half the supply."""
    return measure.crossings(trace["time"], trace["en"], supply() / 2, edge)


def segment(trace, name, enable, stop):
    """Edges, periods and final bias state of one start-up."""
    time = trace["time"]
    start = max(enable, supply_in_range(trace))
    edges = measure.rising_edges(time, trace["clk"], supply() / 2, start=start, stop=stop)
    if len(edges) < 4:
        raise CaseError(f"{name}: {len(edges)} rising CLK edges after EN, too few to judge settling")
    spans = measure.periods(edges)

    # bias state over the last whole period
    state = bias_state(trace, edges[-2], edges[-1])
    return {"name": name, "start": start, "edges": edges, "spans": spans, "state": state}


def bias_state(trace, start, stop):
    """Mean of VREF, VBP, VBPC and the boost node between two moments."""
    return {signal: measure.mean_between(trace["time"], trace[signal], start, stop)
            for signal in STATE + ("boost",)}


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def settle(case, steady):
    """Worst period from the third on against steady, in percent."""
    _, worst = measure.worst_deviation(case["spans"][2:], steady)
    return abs(worst) * 100


def state_deviation(state, reference):
    """Worst deviation of VREF, VBP and VBPC from a reference state, in percent."""
    return max(abs(state[signal] / reference[signal] - 1) * 100 for signal in STATE)


def report_case(case, steady, reference=None, first_edge=True):
    """Per-case figures; return first edge (None when left out), settling and state deviation."""
    name = case["name"]
    settling = settle(case, steady)
    if first_edge:
        first_edge = (case["edges"][0] - case["start"]) * 1e6
        report(f"first_edge_us_{name}", first_edge, 3)
    else:
        first_edge = None
    report(f"settle_pct_{name}", settling, 3)
    for signal in STATE:
        report(f"{signal}_v_{name}", case["state"][signal], 4)
    report(f"boost_v_{name}", case["state"]["boost"], 3)
    if reference is None:
        return first_edge, settling, None
    deviation = state_deviation(case["state"], reference["state"])
    report(f"state_pct_{name}", deviation, 3)
    return first_edge, settling, deviation


def step_case(trace, name, enable, stop):
    """An EN step with the supply in range: its own steady state and DR-2 probes."""
    case = segment(trace, name, enable, stop)
    spans = case["spans"]
    if len(spans) < STEADY + 3:
        raise CaseError(f"{name}: {len(spans)} periods after EN, too few to judge settling")
    case["steady"] = sum(spans[-STEADY:]) / STEADY
    case["window"] = (case["edges"][-STEADY - 1], case["edges"][-1])

    time, vref = trace["time"], trace["vref"]
    vref_steady = measure.mean_between(time, vref, *case["window"])
    vref_edge = measure.value_at(time, vref, case["edges"][0])
    report(f"first_period_pct_{name}", (spans[0] / case["steady"] - 1) * 100, 2)
    report(f"branch_pct_300ns_{name}", measure.value_at(time, vref, enable + BRANCH_AT) / vref_steady * 100, 1)
    report(f"vref_first_edge_v_{name}", vref_edge, 4)
    report(f"vref_first_edge_pct_{name}", vref_edge / vref_steady * 100, 1)
    return case


def boost_pulses(trace, name, start, stop):
    """Boost pulses of one case against half the supply of each moment; return them and a failure or None."""
    found = measure.pulses(trace["time"], trace["boost"], trace["vdd"], start, stop)
    report(f"boost_pulses_{name}", len(found), 0)
    if found and found[-1][1] is None:
        return found, (f"{name}: the boost rose at {found[-1][0] * 1e6:.3f} us and was still high at "
                       f"{(trace['time'][-1] if stop is None else stop) * 1e6:.3f} us, the end of the case")
    return found, None


def reference_start(trace):
    """The moment at which the sink's reference starts to rise."""
    reference = trace[REFERENCE]
    if max(reference) <= 0:
        raise CaseError("late: the sink's reference never starts")
    starts = measure.crossings(trace["time"], reference, ARRIVAL * max(reference), "rise", hysteresis=0.0)
    if len(starts) != 1:
        raise CaseError(f"late: the sink's reference starts {len(starts)} times, once expected")
    return starts[0]


def main():
    first_edges, settles, states, failures = [], [], [], []
    refires, counted = [], True
    arguments = sys.argv[1:]

    def judge(run, locked=True):
        """Run one case; keep its figures for the locked totals, or its failure and go on."""
        try:
            first_edge, settling, deviation = run()
        except (CaseError, measure.MeasureError) as error:
            failures.append(str(error))
            return
        if not locked:
            return
        if first_edge is not None:
            first_edges.append(first_edge)
        settles.append(settling)
        if deviation is not None:
            states.append(deviation)

    def boost(trace, name, start, stop):
        """Count one case's boost pulses; a boost still high at its end fails the case."""
        nonlocal counted
        try:
            found, failure = boost_pulses(trace, name, start, stop)
        except measure.MeasureError as error:
            failures.append(f"{name}: boost pulses: {error}")
            counted = False
            return
        refires.append(measure.refires(found))
        if failure:
            failures.append(failure)

    def enable_count(trace, name, rises, falls):
        """Stop unless EN moved as the deck schedules it."""
        found = (len(enable_edges(trace, "rise")), len(enable_edges(trace, "fall")))
        if found != (rises, falls):
            raise SystemExit(f"{name}: {found[0]} EN rises and {found[1]} falls, {rises} and {falls} expected")

    # EN step, code 31
    trace = load("startup_code31.txt")
    enable_count(trace, "code 31", 1, 0)
    enable = enable_edges(trace, "rise")[0]

    def step31():
        case = step_case(trace, "code31", enable, None)
        return report_case(case, case["steady"])
    judge(step31)
    boost(trace, "code31", enable, None)

    # EN step, code 0, and the drops that follow it
    trace = load("startup_code0.txt")
    enable_count(trace, "code 0", len(DROPS) + 1, len(DROPS))
    rises, falls = enable_edges(trace, "rise"), enable_edges(trace, "fall")
    try:
        step0 = step_case(trace, "code0", rises[0], falls[0])
    except (CaseError, measure.MeasureError) as error:
        raise SystemExit(f"code0: {error}; no reference for the other cases")
    judge(lambda: report_case(step0, step0["steady"]))
    boost(trace, "code0", rises[0], falls[0])
    for index, name in enumerate(DROPS):
        stop = falls[index + 1] if index + 1 < len(falls) else None
        report(f"en_low_ns_{name}", (rises[index + 1] - falls[index]) * 1e9, 1)
        judge(lambda: report_case(segment(trace, name, rises[index + 1], stop), step0["steady"], step0))
        boost(trace, name, rises[index + 1], stop)

    # bias current and resistor, EN step at code 0
    time = trace["time"]
    ibias = measure.mean_between(time, trace["ibias"], *step0["window"])
    resistance = measure.mean_between(time, trace["probe"], *step0["window"]) / PROBE_CURRENT
    vref = measure.mean_between(time, trace["vref"], *step0["window"])
    report("ibias_ua", ibias * 1e6, 4)
    report("rref_kohm", resistance / 1e3, 2)
    report("vref_ratio", vref / (ibias * resistance), 4)

    # low and late IBIAS, under their own names only, unless the command left them out
    if "ibias_cases=0" not in arguments:
        trace = load("low.txt")
        enable_count(trace, "low", 1, 0)
        enable = enable_edges(trace, "rise")[0]

        def low():
            # own steady state; bias state at the third period against the end of the case
            case = step_case(trace, "low", enable, None)
            edges, window, time = case["edges"], case["window"], trace["time"]
            first_edge, settling, _ = report_case(case, case["steady"])
            report("state_pct_low", state_deviation(bias_state(trace, edges[2], edges[3]), case["state"]), 3)
            ibias = measure.mean_between(time, trace["ibias"], *window)
            resistance = measure.mean_between(time, trace["probe"], *window) / PROBE_CURRENT
            report("ibias_ua_low", ibias * 1e6, 4)
            report("vref_ratio_low", measure.mean_between(time, trace["vref"], *window) / (ibias * resistance), 4)
            return first_edge, settling, None
        judge(low, locked=False)
        boost(trace, "low", enable, None)

        trace = load("late.txt", REFERENCE)
        enable_count(trace, "late", 1, 0)
        enable = enable_edges(trace, "rise")[0]

        def late():
            # first edge from the moment the reference starts, state against the EN step
            arrival = reference_start(trace)
            report("ibias_after_en_us_late", (arrival - enable) * 1e6, 3)
            early = measure.rising_edges(trace["time"], trace["clk"], supply() / 2, start=enable, stop=arrival)
            report("clk_edges_before_ibias_late", len(early), 0)
            return report_case(segment(trace, "late", arrival, None), step0["steady"], step0)
        judge(late, locked=False)
        boost(trace, "late", enable, None)

    # supply ramps with EN tied to the supply, unless the command left them out
    for name in (("ramp1", "ramp20") if "ramps=0" not in arguments else ()):
        trace = load(f"{name}.txt")
        enable_count(trace, name, 1, 0)

        def ramp():
            case = segment(trace, name, enable_edges(trace, "rise")[0], None)
            report(f"enable_us_{name}", case["start"] * 1e6, 3)
            # No first edge: CLK already runs before the supply reaches 1.1 V at the slow corner.
            return report_case(case, step0["steady"], step0, first_edge=False)
        judge(ramp)
        boost(trace, name, trace["time"][0], None)

    report_cost()
    if counted:
        report("boost_refires", sum(refires), 0)
    if failures:
        raise SystemExit("\n".join(failures))
    report("first_edge_us", max(first_edges), 3)
    report("settle_pct", max(settles), 3)
    report("state_pct", max(states), 3)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"startup: {error}")
