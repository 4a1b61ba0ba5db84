# =============================================================================
# parasitics.py   Wire capacitance of the sensitive nets of the extracted core
# =============================================================================
"""Print each sensitive net's wire capacitance and its largest coupling from logic.

Reads the wire capacitors of an extracted netlist (Cname a b value) and
prints, for each of ramp1, ramp2 and vref, the total wire capacitance on
the net and the largest coupling to a net that is not analog, with that
net's name. Device capacitance is not counted.
"""

import sys

from merge import number

SENSITIVE = ("ramp1", "ramp2", "vref")
ANALOG = {"vdd", "vss", "vbp", "vref", "ramp1", "ramp2", "set_n", "reset_n", "ibias",
          "xdac_vbpc", "xdac_sum", "xdac_diode_d", "xdac_ref_d", "xdac_pin_x", "xdac_det",
          "xdac_steer1", "xdac_steer2", "xdac_bit4_d", "xdac_bit3_d", "xdac_bit2_d",
          "xdac_bit1_d", "xdac_bit0_d"}


class ParasiticError(Exception):
    """A netlist that can't be read as one with wire capacitors."""


def farads(text):
    """A capacitor value with an optional scale letter."""
    try:
        return number(text)
    except ValueError as error:
        raise ParasiticError(f"unreadable capacitance {text!r}") from error


def analog(net):
    """Whether a net belongs to the analog side."""
    return net in ANALOG or net.startswith("xcmp")


def wire_caps(lines):
    """The wire capacitors as (a, b, farads)."""
    caps = []
    for line in lines:
        if not line.startswith("C"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ParasiticError(f"unreadable capacitor line {line.strip()!r}")
        caps.append((fields[1], fields[2], farads(fields[3])))
    if not caps:
        raise ParasiticError("no wire capacitor in the netlist")
    return caps


def report(caps, nets=SENSITIVE):
    """Per net: total wire capacitance, and the largest logic coupling with its net."""
    result = {}
    for net in nets:
        total, coupling = 0.0, {}
        for a, b, value in caps:
            if net not in (a, b):
                continue
            total += value
            other = b if a == net else a
            if not analog(other):
                coupling[other] = coupling.get(other, 0.0) + value
        if total == 0.0:
            raise ParasiticError(f"no wire capacitance on {net}")
        worst = max(coupling.items(), key=lambda item: item[1], default=("none", 0.0))
        result[net] = (total, worst)
    return result


def main():
    with open(sys.argv[1]) as handle:
        figures = report(wire_caps(handle.readlines()))
    for net, (total, (other, coupling)) in figures.items():
        print(f"{net}_wire_ff = {total * 1e15:.2f}")
        print(f"{net}_logic_coupling_ff = {coupling * 1e15:.3f} ({other})")


if __name__ == "__main__":
    try:
        main()
    except ParasiticError as error:
        raise SystemExit(f"parasitics: {error}")
