# =============================================================================
# dac_stats.py   Unit current spreads from the DAC mismatch run
# =============================================================================

import argparse
import csv
import math
import os
import re
import sys

# row of montecarlo/dac.toml, name in the spread file, unit
FIGURES = (("base", "i_base", "nA"), ("bit0", "i_bit0", "nA"), ("bit1", "i_bit1", "nA"),
           ("bit2", "i_bit2", "nA"), ("bit3", "i_bit3", "nA"), ("bit4", "i_bit4", "nA"),
           ("vref", "vref", "mV"))

# The base current in 2.5 to 3 us must lie this close to the one in 3.5 to
# 4 us, or the start-up had not settled when the codes were read.
SETTLE_LIMIT_PCT = 0.1


def samples(path, count):
    """Every row's value for samples 1 to count, from signoff's values.csv."""
    if not os.path.isfile(path):
        raise SystemExit(f"no {path}")
    found = {}
    with open(path) as handle:
        for line, row in enumerate(csv.DictReader(handle), start=2):
            where = re.fullmatch(r"typical sample (\d+)", row.get("where") or "")
            if not where:
                raise SystemExit(f"{path} line {line}: not a typical sample: {row.get('where')!r}")
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise SystemExit(f"{path} line {line}: no number: {row.get('value')!r}")
            if not math.isfinite(value):
                raise SystemExit(f"{path} line {line}: {value}")
            sample = int(where.group(1))
            key = (row["row"], sample)
            if key in found:
                raise SystemExit(f"{path} line {line}: {row['row']} of sample {sample} given twice")
            found[key] = value

    wanted = [row for row, _, _ in FIGURES] + ["settle"]
    missing = [f"{row}/{sample}" for row in wanted for sample in range(1, count + 1) if (row, sample) not in found]
    if missing:
        raise SystemExit(f"{len(missing)} values missing from {path}, first {', '.join(missing[:5])}")
    extra = sorted({sample for _, sample in found if sample > count})
    if extra:
        raise SystemExit(f"{path} holds samples beyond {count}: {extra[:5]}")
    return {row: [found[(row, sample)] for sample in range(1, count + 1)] for row in wanted}


def seeds(folder, count):
    """The seed of each sample, from the decks that signoff ran."""
    found = []
    for sample in range(1, count + 1):
        deck = os.path.join(folder, "dac", f"typical_sample_{sample}", "run.sp")
        if not os.path.isfile(deck):
            raise SystemExit(f"no deck {deck}")
        seed = re.search(r"^\.option\b.*\bseed=(\d+)", open(deck).read(), re.M)
        if not seed:
            raise SystemExit(f"no seed in {deck}")
        found.append(int(seed.group(1)))
    if len(set(found)) != count:
        raise SystemExit("two samples share a seed")
    return found


def libraries(folder):
    """The kit library sections that the first sample's deck loaded."""
    deck = os.path.join(folder, "dac", "typical_sample_1", "run.sp")
    found = re.findall(r"^\.lib\s+\S+\s+(\w+)\s*$", open(deck).read(), re.M | re.I)
    for wanted in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch"):
        if wanted not in found:
            raise SystemExit(f"{deck} does not load {wanted}")
    return list(dict.fromkeys(found))


def mean(values):
    return sum(values) / len(values)


def covariance(first, second):
    """Sample covariance of two equally long lists."""
    if len(first) != len(second) or len(first) < 2:
        raise ValueError("covariance needs two equally long lists of two or more values")
    first_mean, second_mean = mean(first), mean(second)
    return sum((a - first_mean) * (b - second_mean) for a, b in zip(first, second)) / (len(first) - 1)


def spreads(values):
    """Relative sigmas, the shared part and each figure's own part.

    Every output copies the one IBIAS diode, so its mismatch moves all of
    them together. It is taken as the mean relative covariance over all
    pairs of figures, and each figure keeps the rest as its own.
    """
    names = list(values)
    relative = {name: [value / mean(values[name]) for value in values[name]] for name in names}
    total = {name: math.sqrt(covariance(relative[name], relative[name])) for name in names}
    pairs = [covariance(relative[a], relative[b]) for index, a in enumerate(names) for b in names[index + 1:]]
    shared = mean(pairs)
    if shared < 0:
        raise SystemExit(f"the shared variance comes out negative ({shared:.3e})")
    own = {}
    for name in names:
        rest = total[name] ** 2 - shared
        if rest <= 0:
            raise SystemExit(f"{name} has less variance ({total[name] ** 2:.3e}) than the shared part ({shared:.3e})")
        own[name] = math.sqrt(rest)
    return total, math.sqrt(shared), own


def main():
    parser = argparse.ArgumentParser(description="Unit current spreads from the DAC mismatch run")
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("output")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args()

    spec = os.path.join(args.folder, "spec")
    values = samples(os.path.join(spec, "values.csv"), args.samples)
    seed_list = seeds(spec, args.samples)
    sections = libraries(spec)
    worst_settle = max(values.pop("settle"), key=abs)
    if abs(worst_settle) > SETTLE_LIMIT_PCT:
        raise SystemExit(f"the base current still moved by {worst_settle:.3f}% before it was read")

    renamed = {name: values[row] for row, name, _ in FIGURES}
    total, shared, own = spreads(renamed)

    lines = [f"# generated by montecarlo/dac_stats.py from {spec}",
             "# name     mean        unit  sigma_pct  own_sigma_pct",
             f"samples    {args.samples}",
             f"seeds      {min(seed_list)} {max(seed_list)}",
             f"libraries  {' '.join(sections)}",
             f"settle_pct {worst_settle:.4f}",
             f"shared_sigma_pct {shared * 100:.4f}"]
    for _, name, unit in FIGURES:
        lines.append(f"{name:<10} {mean(renamed[name]):<11.6g} {unit:<5} {total[name] * 100:<10.4f} "
                     f"{own[name] * 100:.4f}")
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    sys.stdout.write("\n".join(lines[2:]) + "\n")


if __name__ == "__main__":
    main()
