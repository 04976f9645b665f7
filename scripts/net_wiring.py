#!/usr/bin/env python3
# ==============================================================================================
# net_wiring.py  wiring capacitance per net of an extracted netlist
# ==============================================================================================
#
# Usage: net_wiring.py NETLIST NET [NET ...]
# Prints each net's total, the part to ground (vss) and its three largest neighbours, in fF.

import math
import re
import sys

GROUND = "vss"
VALUE  = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class WiringError(Exception):
    pass


# ---- netlist ---------------------------------------------------------------------------------

def read_capacitors(text):
    """(net a, net b, farads) of every capacitor card; an unreadable card is an error."""
    capacitors = []
    for line in text.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4 or not VALUE.match(fields[3]):
            raise WiringError(f"unreadable capacitor {line.strip()!r}")
        value = float(fields[3])
        if not math.isfinite(value) or value < 0:
            raise WiringError(f"capacitor of no sense {line.strip()!r}")
        capacitors.append((fields[1], fields[2], value))
    if not capacitors:
        raise WiringError("no capacitor in the netlist")
    return capacitors


def net_wiring(capacitors, net):
    """Total, to-ground and per-neighbour capacitance on one net, in farads."""
    neighbours = {}
    for a, b, value in capacitors:
        if a == net and b != net:
            other = b
        elif b == net and a != net:
            other = a
        else:
            continue
        neighbours[other] = neighbours.get(other, 0.0) + value
    if not neighbours:
        raise WiringError(f"net {net} has no capacitor")
    return sum(neighbours.values()), neighbours.get(GROUND, 0.0), neighbours


# ---- report ----------------------------------------------------------------------------------

def report(text, nets):
    capacitors = read_capacitors(text)
    lines = []
    for net in nets:
        total, ground, neighbours = net_wiring(capacitors, net)
        largest = sorted(neighbours.items(), key=lambda item: -item[1])[:3]
        others = " ".join(f"{name} {value * 1e15:.1f}" for name, value in largest)
        lines.append(f"{net:6s} total {total * 1e15:7.2f} fF  to {GROUND} {ground * 1e15:6.2f} fF"
                     f"  largest: {others}")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print("usage: net_wiring.py NETLIST NET [NET ...]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        print(report(text, argv[2:]))
    except (OSError, WiringError) as error:
        print(f"net_wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
