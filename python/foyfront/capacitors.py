"""Capacitor ratios of both stages from the capacitances of the cells' netlist."""

import math
import re
from collections import defaultdict
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
# the measured unit of the MIM array, 22 um square
UNIT_AREA_UM2 = 22 * 22
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnum])?$", re.IGNORECASE)
BANKS = ("a", "b")


class CapacitorError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise CapacitorError(f"{text!r} is not a capacitance")
    number = float(match[1])
    suffix = (match[2] or "").lower()
    return number * (1e6 if suffix == "meg" else SCALE.get(suffix, 1.0))


def read_subcircuits(path):
    """Every .subckt of a SPICE netlist: its ports and its element lines, continuations joined."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CapacitorError(f"{path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, name = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[name] = {"ports": ports, "lines": []}
        elif keyword == ".ends":
            if name is None:
                raise CapacitorError(f"{path}: .ends without .subckt")
            name = None
        elif name is not None:
            cells[name]["lines"].append(words)
    if name is not None:
        raise CapacitorError(f"{path}: subcircuit {name} has no .ends; the netlist is cut short")
    return cells


def capacitances(cells, top, unit_f, prefix="", mapping=None, found=None):
    """Capacitance between every pair of nets of one cell, flattened, in F.

    Each MIM device counts as the measured unit scaled by its area, so the
    array's units and the wiring that extraction adds are read alike."""
    if top not in cells:
        raise CapacitorError(f"the netlist holds no subcircuit {top}")
    mapping = mapping or {}
    found = found if found is not None else defaultdict(float)

    def net(name):
        return mapping.get(name, prefix + name)

    for words in cells[top]["lines"]:
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise CapacitorError(f"{top}: unreadable capacitor {' '.join(words)}")
            add(found, net(words[1]), net(words[2]), value(words[3]))
        elif kind == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1]
            if model == MIM:
                sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
                try:
                    area = value(sizes["w"]) * value(sizes["l"]) * sizes_multiplier(sizes)
                except KeyError:
                    raise CapacitorError(f"{top}: MIM device {words[0]} without w and l") from None
                add(found, net(nodes[0]), net(nodes[1]), unit_f * area / UNIT_AREA_UM2)
            elif model in cells:
                ports = cells[model]["ports"]
                if len(ports) != len(nodes) - 1:
                    raise CapacitorError(f"{top}: {words[0]} has {len(nodes) - 1} nodes for {len(ports)} ports")
                inner = {port: net(node) for port, node in zip(ports, nodes[:-1])}
                capacitances(cells, model, unit_f, f"{prefix}{words[0].lower()}.", inner, found)
    return found


def sizes_multiplier(sizes):
    return value(sizes.get("m", "1")) * value(sizes.get("mult", "1"))


def add(found, first, second, farads):
    if first != second:
        found[frozenset((first, second))] += farads


def differential(found, plus, minus, other_plus, other_minus):
    """Differential capacitance between two pairs of net groups, (pp - pn - np + nn)/2."""
    def between(group, other):
        return sum(found.get(frozenset((a, b)), 0.0) for a in group for b in other)
    return 0.5 * (between(plus, other_plus) - between(plus, other_minus)
                  - between(minus, other_plus) + between(minus, other_minus))


def pair(names):
    return [name + "p" for name in names], [name + "n" for name in names]


def bank_nets(bank, plate):
    return f"bk{bank}_{plate}p", f"bk{bank}_{plate}n"


def ratios(found):
    """Ratio terms of the model's equations, for each bank.

    Stage 1: the summing node with the bank's top plate is floating from the
    release of the autozero switch, so the residue on the bank is the charge of
    the Cs1 halves over every capacitance from that node to the output side.
    Stage 2: the bank's own units carry that charge to the stage-2 summing
    node, and the residue is it over the capacitance from that node to the
    output side; the d half and its wiring take the DAC2 level."""
    result = {}
    for bank in BANKS:
        top = bank_nets(bank, "t")
        summing1 = (["s1p", top[0]], ["s1n", top[1]])
        output1 = (["out1p", "amp1p", bank_nets(bank, "f")[0], bank_nets(bank, "d")[0]],
                   ["out1n", "amp1n", bank_nets(bank, "f")[1], bank_nets(bank, "d")[1]])
        half_a = differential(found, *summing1, ["hap"], ["han"])
        half_b = differential(found, *summing1, ["hbp"], ["hbn"])
        out1 = differential(found, *summing1, *output1)

        summing2 = (["s2p", top[0]], ["s2n", top[1]])
        f_side = (["out2p", "amp2p", bank_nets(bank, "f")[0]], ["out2n", "amp2n", bank_nets(bank, "f")[1]])
        d_side = (["dac2p", bank_nets(bank, "d")[0]], ["dac2n", bank_nets(bank, "d")[1]])
        held = (differential(found, [top[0]], [top[1]], [bank_nets(bank, "f")[0]], [bank_nets(bank, "f")[1]])
                + differential(found, [top[0]], [top[1]], [bank_nets(bank, "d")[0]], [bank_nets(bank, "d")[1]]))
        feedback = differential(found, *summing2, *f_side)
        dac = differential(found, *summing2, *d_side)

        for name, farads in (("half a", half_a), ("half b", half_b), ("stage-1 output", out1),
                             ("bank", held), ("stage-2 output", feedback), ("stage-2 DAC", dac)):
            if not math.isfinite(farads) or farads <= 0:
                raise CapacitorError(f"bank {bank.upper()}: no capacitance from its summing node to the {name}")
        result[bank] = {
            "s1_ratio_in": (half_a + half_b) / (2 * out1) - 1,
            "s1_ratio_dac": half_a / out1 - 1,
            "s2_ratio": dac / feedback - 1,
            "s2_transfer": held / (feedback + dac) - 1,
            "farads": {"cs1_a": half_a, "cs1_b": half_b, "stage1_output": out1, "bank": held,
                       "stage2_output": feedback, "stage2_dac": dac},
        }
    return result


def cell_ratios(netlist, unit_pf, cells=("mdac1_core", "mdac2")):
    """Ratios from the named cells of a netlist, merged on their net names.

    The cells meet on their port names (s2p, out2p, dac2p), and their inner
    nets keep their own names, which do not collide."""
    if not unit_pf > 0:
        raise CapacitorError(f"unit capacitor of {unit_pf} pF")
    subcircuits = read_subcircuits(netlist)
    found = defaultdict(float)
    for cell in cells:
        capacitances(subcircuits, cell, unit_pf * 1e-12, found=found)
    return ratios(found)
