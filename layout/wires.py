# =============================================================================
# wires.py   Schematic wire loads from the extracted core
# =============================================================================
"""Set each cw_ line of spice/wires/*.spice to its net's wiring in the extraction.

Each value is the total wire capacitance of the net in the extracted core
(make layout), lumped to VSS and rounded to 0.5 fF, with 0.5 fF at least.
Run by hand after a layout change: python3 layout/wires.py build/layout/tansy_core.spice
"""

import os
import re
import sys

from parasitics import wire_caps

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PREFIX = {"tansy_core": "", "tansy_dac": "xdac_", "tansy_comp": "xcmp1_", "tansy_latch": "xlat_"}
LINE = re.compile(r"^(cw_\S+\s+(\S+)\s+vss\s+)\S+f$", re.M)


def totals(caps):
    """Total wire capacitance of each net, in femtofarads."""
    found = {}
    for a, b, value in caps:
        for net in (a, b):
            found[net] = found.get(net, 0.0) + value * 1e15
    return found


def main():
    with open(sys.argv[1]) as handle:
        found = totals(wire_caps(handle.readlines()))
    for cell, prefix in PREFIX.items():
        path = os.path.join(ROOT, "spice", "wires", f"{cell}.spice")
        text = open(path).read()

        def value(match):
            net = prefix + match.group(2)
            if net not in found:
                raise SystemExit(f"{cell}: no wiring of {net} in the extraction")
            return f"{match.group(1)}{max(0.5, round(found[net] * 2) / 2):g}f"

        with open(path, "w") as handle:
            handle.write(LINE.sub(value, text))


if __name__ == "__main__":
    main()
