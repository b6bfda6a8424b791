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

# Pairs that a charge pair's differential coupling is not judged against:
# its own capacitor plates, nets that a switch joins to it, and the rest
# named here. Every other pair of the core counts.
EXCLUDED = {
    ("s1p", "s1n"): {
        ("hap", "han"): "top plates of the Cs1 units, whose bottom plates these are",
        ("hbp", "hbn"): "top plates of the Cs1 units, whose bottom plates these are",
        ("bka_tp", "bka_tn"): "joined to the summing nodes by bank A's stage-1 switches",
        ("bkb_tp", "bkb_tn"): "joined to the summing nodes by bank B's stage-1 switches",
        ("xaz1p_m", "xaz1n_m"): "joined to the summing nodes by the autozero switches",
        ("out1p", "out1n"): "across the bank, judged by summing_node_coupling",
        ("amp1p", "amp1n"): "across the bank, judged by summing_node_coupling",
        ("xota_fp", "xota_fn"): "drains of the input pair, a gate-drain capacitance inside OTA1",
    },
    ("s2p", "s2n"): {
        ("bka_tp", "bka_tn"): "joined to the stage-2 summing nodes by bank A's stage-2 switches",
        ("bkb_tp", "bkb_tn"): "joined to the stage-2 summing nodes by bank B's stage-2 switches",
    },
    ("hap", "han"): {
        ("s1p", "s1n"): "bottom plates of the Cs1 units, whose top plates these are",
        ("vinp", "vinn"): "joined by the input switches",
        ("refp", "refn"): "joined by the DAC1 switches",
    },
    ("hbp", "hbn"): {
        ("s1p", "s1n"): "bottom plates of the Cs1 units, whose top plates these are",
        ("vinp", "vinn"): "joined by the input switches",
    },
    ("bka_tp", "bka_tn"): {
        ("bka_fp", "bka_fn"): "bottom plates of the bank's own units",
        ("bka_dp", "bka_dn"): "bottom plates of the bank's own units",
        ("s1p", "s1n"): "joined by the bank's stage-1 switches",
        ("s2p", "s2n"): "joined by the bank's stage-2 switches",
    },
    ("bkb_tp", "bkb_tn"): {
        ("bkb_fp", "bkb_fn"): "bottom plates of the bank's own units",
        ("bkb_dp", "bkb_dn"): "bottom plates of the bank's own units",
        ("s1p", "s1n"): "joined by the bank's stage-1 switches",
        ("s2p", "s2n"): "joined by the bank's stage-2 switches",
    },
}

# net pairs whose names look like a p and n pair but that are not one
NOT_PAIRS = {
    ("xota_refp", "xota_refn"): "the bias references of the p and the n boosters",
}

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


def differential_pairs(nets):
    """Every p net with the n net that its name gives, the last p swapped for an n."""
    found = []
    for net in sorted(nets):
        at = net.rfind("p")
        if at < 0:
            continue
        other = net[:at] + "n" + net[at + 1:]
        if other in nets and (net, other) not in NOT_PAIRS:
            found.append((net, other))
    return found


def differential(pairs, charge, other):
    """Differential coupling of a charge pair to another pair, (pp - pn - np + nn) / 2, in F."""
    (positive, negative), (near, far) = charge, other
    return (coupling(pairs, positive, [near]) - coupling(pairs, positive, [far])
            - coupling(pairs, negative, [near]) + coupling(pairs, negative, [far])) / 2


def differentials(pairs):
    """Every charge pair's differential coupling to each pair that it is judged against, worst first."""
    nets = {net for pair in pairs for net in pair}
    others = differential_pairs(nets)
    rows = []
    for charge in CHARGE_PAIRS:
        if charge[0] not in nets or charge[1] not in nets:
            raise ExtractedError(f"no net {charge[0]} or {charge[1]} in the netlist")
        excluded = EXCLUDED.get(charge, {})
        for other in others:
            if other != charge and other not in excluded:
                value = differential(pairs, charge, other)
                rows.append((abs(value), charge, other, value))
    if not rows:
        raise ExtractedError("no differential pair to judge")
    return sorted(rows, key=lambda row: (-row[0], row[1], row[2]))


def differential_coupling(pairs):
    """Worst differential coupling of a charge pair to a pair that it is judged against, in F."""
    return differentials(pairs)[0][0]


def control_coupling(pairs):
    """Most capacitance from any control to one charge net, in F."""
    return max(coupling(pairs, net, CONTROLS) for pair in CHARGE_PAIRS for net in pair)


def main(argv=None):
    parser = argparse.ArgumentParser(description="summing-node coupling of the extracted stage-1 core")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist with the core (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="mdac1_core")
    parser.add_argument("--list", type=int, default=0,
                        help="also list the worst N imbalances and differential couplings")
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
        print(f"differential_coupling_ff = {differential_coupling(pairs) * 1e15:.4f}")
        print(f"control_coupling_ff = {control_coupling(pairs) * 1e15:.4f}")
        for _, net, other, mine, theirs in imbalances(pairs)[:args.list]:
            print(f"* {net} to {other}: {mine * 1e15:.3f} fF, mirror {theirs * 1e15:.3f} fF")
        for _, charge, other, value in differentials(pairs)[:args.list]:
            print(f"* {'/'.join(charge)} to {'/'.join(other)}: {value * 1e15:+.3f} fF differential")
    except ExtractedError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
