#!/usr/bin/env python3
# =============================================================================
# wide_space.py   Space beside wide metal (M1.e, M1.f, Mn.e, Mn.f) of a GDS
# =============================================================================
# The kit's KLayout deck, which signoff's drc runs, derives the wide parts of
# a metal and checks the metal against them. It reports a narrow line beside
# a wide one, but not two wide shapes that face each other: in scratch runs
# of the kit's run_drc.py on a drawn test, two 18.8 um Metal5 plates 0.4 um
# and 0.25 um apart passed M5.f, while a 1 um line 0.4 um from one plate
# failed it. This check stands in for those four rules on Metal1 to Metal5.
# It takes the values from the kit's rule table, finds every pair of facing
# edges closer than the space over a parallel run longer than the run, and
# reports the pairs in which either edge bounds a part wider than the width.
#
#     wide_space.py LAYOUT.gds [TOPCELL]
#
# Exit 1 on any pair, 2 when the layout, its top cell, a metal or the rule
# table is missing.

import json
import os
import sys

import klayout.db as db

# GDS layer of each metal and its rules' names in the kit's table
METALS = [("Metal1", 8, "M1"), ("Metal2", 10, "Mn"), ("Metal3", 30, "Mn"),
          ("Metal4", 50, "Mn"), ("Metal5", 67, "Mn")]
RULES = ("e", "f")


def rule_table():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    with open(path) as handle:
        return json.load(handle)["drc_rules"]


def misses(region, width, space, run, dbu):
    """Edge pairs closer than space over more than run, beside a part wider than width."""
    half = int(round(width / 2 / dbu))
    wide = region.sized(-half).sized(half).edges()
    pairs = region.space_check(int(round(space / dbu)), False, db.Metrics.Euclidian,
                               None, int(round(run / dbu)) + 1, None)
    found = []
    for pair in pairs.each():
        beside = [(db.Edges([edge]) & wide).length() > 0 for edge in (pair.first, pair.second)]
        if any(beside):
            found.append(pair)
    return found


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: wide_space.py LAYOUT.gds [TOPCELL]")
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
        rules = rule_table()
    except (OSError, RuntimeError, KeyError, ValueError) as error:
        print(f"wide_space: cannot run: {error}")
        return 2
    top = layout.cell(argv[2]) if len(argv) == 3 else layout.top_cell()
    if top is None:
        print("wide_space: cannot run: no top cell")
        return 2
    dbu = layout.dbu
    count = 0
    for metal, gds, key in METALS:
        index = layout.find_layer(gds, 0)
        if index is None:
            print(f"wide_space: cannot run: no {metal} ({gds}/0) in {argv[1]}")
            return 2
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        for rule in RULES:
            name = f"{key}_{rule}"
            space, width, run = rules[name], rules[name + "_w"], rules[name + "_cr"]
            label = f"{key.replace('n', metal[-1])}.{rule}"
            found = misses(region, width, space, run, dbu)
            count += len(found)
            for pair in found:
                box = pair.bbox()
                print(f"{label}: space under {space} um beside {metal} wider than {width} um, "
                      f"over a run of more than {run} um, at "
                      f"({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f})")
            print(f"{label}: {len(found)}")
    print(f"wide_space {top.name}: {count} pairs")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
