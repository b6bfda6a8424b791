"""MIM gradients applied by array position to the extracted core, and the banks' gains they leave."""

import argparse
import ast
import csv
import re
import sys
from pathlib import Path

import numpy as np

# layout net names in the array against the netlist's
NETS = {"a_": "bka_", "b_": "bkb_"}
UNIT_UM = 22.0
STEP = 1e-3
MIM = re.compile(r"^(?P<head>X\S*\s+(?P<top>\S+)\s+(?P<bottom>\S+)\s+sky130_fd_pr__cap_mim_m3_1\b)(?P<rest>.*)$",
                 re.IGNORECASE)
SIZE = re.compile(r"\b([wl])=(\S+)", re.IGNORECASE)
KINDS = ("none", "linear", "bowl")


class GradientError(ValueError):
    pass


def read_array(script):
    """The ARRAY literal of a layout script: rows of (top, bottom) units, row 0 the lower."""
    try:
        tree = ast.parse(Path(script).read_text())
    except (OSError, SyntaxError) as error:
        raise GradientError(f"cannot read {script}: {error}") from error
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", "") == "ARRAY" for target in node.targets):
            array = ast.literal_eval(node.value)
            if len(array) != 2 or any(len(row) != 8 for row in array):
                raise GradientError(f"{script}: ARRAY is not two rows of eight units")
            return [[tuple(netlist_name(net) for net in unit) for unit in row] for row in array]
    raise GradientError(f"{script}: no ARRAY")


def netlist_name(net):
    for layout, extracted in NETS.items():
        if net.startswith(layout):
            return extracted + net[len(layout):]
    return net


def offsets(array, kind):
    """Relative size change of each unit, by (row, column), in units of the row and column pitch.

    linear: STEP a row and STEP a column about the centre.
    bowl: STEP times the squared distance from the centre, less its mean over
    the units. That leaves every ratio as it was and keeps each unit within
    the 1% in which signoff still takes the netlist for an extraction of the
    cell."""
    rows, columns = len(array), len(array[0])
    result = {}
    for row in range(rows):
        for column in range(columns):
            dy, dx = row - (rows - 1) / 2, column - (columns - 1) / 2
            if kind == "none":
                result[row, column] = 0.0
            elif kind == "linear":
                result[row, column] = STEP * (dy + dx)
            elif kind == "bowl":
                result[row, column] = STEP * (dy * dy + dx * dx)
            else:
                raise GradientError(f"no gradient kind {kind}")
    mean = sum(result.values()) / len(result)
    return {place: change - mean for place, change in result.items()}


def apply(text, array, change):
    """The netlist with each signal unit's width scaled by its change.

    Units on the same two nets sit in parallel, so they take their places in
    any order. The perimeter term, 1.7% of a unit, makes the applied change
    0.8% smaller than asked, which we leave."""
    places = {}
    for row, line in enumerate(array):
        for column, unit in enumerate(line):
            places.setdefault(unit, []).append((row, column))
    wanted = sum(len(found) for found in places.values())
    out, used = [], 0
    for line in text.splitlines():
        match = MIM.match(line)
        if match and (match["top"].lower(), match["bottom"].lower()) in places:
            unit = (match["top"].lower(), match["bottom"].lower())
            if not places[unit]:
                raise GradientError(f"more units on {unit} than the array holds")
            sizes = dict((key.lower(), value) for key, value in SIZE.findall(match["rest"]))
            if sizes.get("w") != f"{UNIT_UM:g}" or sizes.get("l") != f"{UNIT_UM:g}":
                raise GradientError(f"unit on {unit} is not {UNIT_UM:g} um square: {line!r}")
            width = UNIT_UM * (1 + change[places[unit].pop(0)])
            line = match["head"] + SIZE.sub(lambda size: f"w={width:.6f}" if size[1].lower() == "w" else size[0],
                                            match["rest"])
            used += 1
        out.append(line)
    if used != wanted:
        raise GradientError(f"found {used} of the array's {wanted} signal units in the netlist")
    return "\n".join(out) + "\n"


def read_steps(path):
    """Rows of a ramp_steps.csv with the fields that the fit needs."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise GradientError(f"cannot read {path}: {error}") from error
    steps = []
    for number, row in enumerate(rows, start=2):
        try:
            steps.append({"bank": row["bank"], "d2": int(row["d2"]), "ideal": float(row["ideal_mv"]),
                          "error": float(row["error_mv"]), "code_error": abs(int(row["code"]) - int(row["ideal_code"]))})
        except (KeyError, TypeError, ValueError) as error:
            raise GradientError(f"{path}: line {number}: {error}") from error
        if steps[-1]["bank"] not in ("A", "B"):
            raise GradientError(f"{path}: line {number}: no bank A or B")
    return steps


def fit(steps):
    """Each bank's residue error, input-referred, fitted as offset + gain * ideal residue / 4 + dac2 * d2.

    Returns per bank the gain error (relative), the DAC2 step (mV) and the offset (mV)."""
    result = {}
    for bank in ("A", "B"):
        mine = [step for step in steps if step["bank"] == bank]
        if len(mine) < 6 or len({step["d2"] for step in mine}) < 2:
            raise GradientError(f"bank {bank} has too few steps to fit")
        matrix = np.array([[1.0, step["ideal"] / 4, step["d2"]] for step in mine])
        errors = np.array([step["error"] for step in mine])
        (offset, gain, dac2), *_ = np.linalg.lstsq(matrix, errors, rcond=None)
        result[bank] = {"gain": float(gain), "dac2_mv": float(dac2), "offset_mv": float(offset)}
    return result


def summary(steps):
    banks = fit(steps)
    return {
        "worst_mv": max(abs(step["error"]) for step in steps),
        "code_errors": sum(step["code_error"] > 1 for step in steps),
        "gain_a": banks["A"]["gain"], "gain_b": banks["B"]["gain"],
        "gain_difference": banks["A"]["gain"] - banks["B"]["gain"],
        "dac2_a_mv": banks["A"]["dac2_mv"], "dac2_b_mv": banks["B"]["dac2_mv"],
    }


def report(runs, source):
    """Markdown record of every run, {(array, kind): summary}, each against its array's run without gradient."""
    lines = ["# MIM gradients across the stage-1 array", "",
             f"Generated by `python/foyfront/gradient.py` (`make gradient`) from {source}.", "",
             "Each signal unit of the MIM array is made larger by its share of a gradient, by its place in the "
             f"array, in a copy of the extracted core. The linear gradient adds {100 * STEP:g}% a row and "
             f"{100 * STEP:g}% a column about the centre of the array. The bowl adds {100 * STEP:g}% times the "
             "squared distance from the centre, counted in row pitches up and column pitches across, less its "
             "mean over the sixteen units (5.5 pitches squared), so no unit moves by more than the 1% in which "
             "signoff takes a netlist for an extraction of the cell. The dummies and the wiring capacitors stay "
             "as extracted, and the capacitor that Magic adds across each unit (about 4.5% of it) does not "
             "follow the gradient.", "",
             "The residue error of each bank's steps is fitted as an offset, a gain error times the ideal residue "
             "and a step at each DAC2 level. A difference between the banks' gains repeats every other "
             "conversion and makes a spur at fs/2 - fin. A code error is a step more than 1 LSB off.", "",
             "| array | gradient | worst residue error (mV) | code errors | gain error A, B (ppm) | A - B (ppm) "
             "| A - B against no gradient (ppm) | DAC2 step A, B (uV) |",
             "|---|---|---|---|---|---|---|---|"]
    for (array, kind), values in runs.items():
        base = runs.get((array, "none"))
        if base is None:
            raise GradientError(f"no run of the {array} array without a gradient")
        change = values["gain_difference"] - base["gain_difference"]
        lines.append(f"| {array} | {kind} | {values['worst_mv']:.3f} | {values['code_errors']} "
                     f"| {1e6 * values['gain_a']:.0f}, {1e6 * values['gain_b']:.0f} "
                     f"| {1e6 * values['gain_difference']:.0f} | {1e6 * change:.0f} "
                     f"| {1e3 * values['dac2_a_mv']:.1f}, {1e3 * values['dac2_b_mv']:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="MIM gradients on the extracted stage-1 core")
    commands = parser.add_subparsers(dest="command", required=True)
    put = commands.add_parser("apply", help="write a netlist with a gradient applied by array position")
    put.add_argument("netlist")
    put.add_argument("out")
    put.add_argument("--layout", required=True, help="layout script whose ARRAY places the units")
    put.add_argument("--kind", choices=KINDS, required=True)
    table = commands.add_parser("report", help="fit the banks' gains of ramp runs and write a table")
    table.add_argument("runs", nargs="+", help="ARRAY:KIND:ramp_steps.csv")
    table.add_argument("--source", default="the ramp runs named here", help="what the runs were, for the record")
    table.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        if args.command == "apply":
            array = read_array(args.layout)
            try:
                text = Path(args.netlist).read_text()
            except OSError as error:
                raise GradientError(f"cannot read {args.netlist}: {error}") from error
            Path(args.out).write_text(apply(text, array, offsets(array, args.kind)))
            return 0
        runs = {}
        for run in args.runs:
            array, kind, path = run.split(":", 2)
            runs[array, kind] = summary(read_steps(path))
        text = report(runs, args.source)
    except GradientError as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
