"""Capacitance between nets of an extracted netlist."""

import argparse
import os
import re
import sys
from collections import defaultdict

from foyfront.units import UnitError, spice_number

# Magic names the other pieces of a net NET__1, NET__2 and so on
PIECE = re.compile(r"^(?P<net>.+?)__\d+$")

# each summing node against the two nets that are its own output
OWN_OUTPUTS = {"s1p": ("out1p", "amp1p"), "s1n": ("out1n", "amp1n")}

# Nets whose charge is the signal: the summing nodes, the sampling plates and
# the bank top plates, each with its mirror on the other side.
CHARGE_PAIRS = [("s1p", "s1n"), ("s2p", "s2n"), ("hap", "han"), ("hbp", "hbn"),
                ("bka_tp", "bka_tn"), ("bkb_tp", "bkb_tn")]

# switch controls, which move by a whole supply at every edge
CONTROLS = set("""phi1 phi1b phi1e phi1eb phi2 phi2b a1t a1tb a1b a1bb a2 a2b ar arb
b1t b1tb b1b b1bb b2 b2b br brb selp selpb sel0 sel0b seln selnb pre preb""".split())


class ExtractedError(ValueError):
    pass


def net_of(name):
    match = PIECE.match(name)
    return (match["net"] if match else name).lower()


def read_capacitors(path, cell):
    """Capacitance between every pair of nets of one subcircuit, pieces joined."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ExtractedError(f"cannot read {path}: {error}") from error
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pairs = defaultdict(float)
    inside = found = ended = False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise ExtractedError(f"{path}: line {number}: capacitor without a value: {line!r}")
        try:
            value = spice_number(words[3])
        except UnitError as error:
            raise ExtractedError(f"{path}: line {number}: {error}") from error
        first, second = net_of(words[1]), net_of(words[2])
        if first != second:
            pairs[frozenset((first, second))] += value
    if not found:
        raise ExtractedError(f"{path}: no subcircuit {cell}")
    if not ended:
        raise ExtractedError(f"{path}: subcircuit {cell} is cut short")
    return pairs


def coupling(pairs, net, others):
    return sum(pairs.get(frozenset((net.lower(), other.lower())), 0.0) for other in others)


def summing_coupling(pairs):
    """Worst capacitance from a summing node to its own output, either side, in F."""
    return max(coupling(pairs, node, outputs) for node, outputs in OWN_OUTPUTS.items())


def mirror(net, nets):
    """The other side's net: a trailing p and n swap where both exist, so do 1p_ and 1n_.

    Controls, supplies and the booster references have no mirror."""
    if net in CONTROLS or net in ("vdd", "vss", "xota_refp", "xota_refn"):
        return net
    for this, other in (("p", "n"), ("n", "p")):
        if net.endswith(this) and net[:-1] + other in nets:
            return net[:-1] + other
    for this, other in (("1p_", "1n_"), ("1n_", "1p_")):
        if this in net and net.replace(this, other) in nets:
            return net.replace(this, other)
    return net


def imbalances(pairs):
    """Every charge net's coupling to another net beside its mirror's to the mirror net, worst first."""
    nets = {net for pair in pairs for net in pair}
    rows = []
    for positive, negative in CHARGE_PAIRS:
        if positive not in nets or negative not in nets:
            raise ExtractedError(f"no net {positive} or {negative} in the netlist")
        for other in nets - {positive, negative}:
            mine = coupling(pairs, positive, [other])
            theirs = coupling(pairs, negative, [mirror(other, nets)])
            rows.append((abs(mine - theirs), positive, other, mine, theirs))
    return sorted(rows, reverse=True)


def imbalance(pairs):
    """Worst difference between a charge net's coupling to any net and its mirror's to the mirror net, in F."""
    return imbalances(pairs)[0][0]


def control_coupling(pairs):
    """Most capacitance from any control to one charge net, in F."""
    return max(coupling(pairs, net, CONTROLS) for pair in CHARGE_PAIRS for net in pair)


def main(argv=None):
    parser = argparse.ArgumentParser(description="summing-node coupling of the extracted stage-1 core")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist with the core (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="mdac1_core")
    parser.add_argument("--list", type=int, default=0, help="also list the worst N imbalances")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("extracted: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        pairs = read_capacitors(args.netlist, args.cell)
    except ExtractedError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    for node, outputs in OWN_OUTPUTS.items():
        print(f"{node}_own_output_ff = {coupling(pairs, node, outputs) * 1e15:.4f}")
    print(f"summing_coupling_ff = {summing_coupling(pairs) * 1e15:.4f}")
    try:
        print(f"pn_imbalance_ff = {imbalance(pairs) * 1e15:.4f}")
        print(f"control_coupling_ff = {control_coupling(pairs) * 1e15:.4f}")
        for _, net, other, mine, theirs in imbalances(pairs)[:args.list]:
            print(f"* {net} to {other}: {mine * 1e15:.3f} fF, mirror {theirs * 1e15:.3f} fF")
    except ExtractedError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
