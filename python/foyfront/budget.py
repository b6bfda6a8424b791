"""Residue-error budget of the model: each effect's share, found by switching it off."""

import csv

import numpy as np

# Each effect and the parameters that carry it, matched by name; switching an
# effect off gives those parameters their ideal values.
EFFECTS = {
    "ota1_gain": ("s1_gain",),
    "ota2_gain": ("s2_gain",),
    "settling": ("s1_tau_ns", "s1_tail", "s2_tau_ns", "s2_tail"),
    "ratio": ("s1_ratio_", "s2_ratio_", "s2_transfer_"),
    "memory": ("s1_memory_", "s2_coupling_"),
    "injection": ("s1_injection_",),
    "recovery": ("s1_recovery_", "s2_recovery_"),
    "offset": ("s1_offset_", "s2_offset_"),
    "comparators": ("sub1_", "sub2_"),
    "range": ("s1_range_v", "s2_range_v"),
}
IDEAL = {"s1_gain": 1e12, "s2_gain": 1e12}
SEGMENTS = {-1: "low", 0: "middle", 1: "high"}


class BudgetError(ValueError):
    pass


def switched_off(parameters, effect):
    """The parameters with one effect at its ideal values."""
    names = EFFECTS[effect]
    result = dict(parameters)
    matched = [name for name in parameters if any(name == key or name.startswith(key) for key in names)]
    if not matched:
        raise BudgetError(f"no parameter carries the effect {effect}")
    for name in matched:
        result[name] = IDEAL.get(name, 0.0)
    return result


def worst_step(steps):
    """Index and signed error of the step with the largest residue error; the first on a tie."""
    if not steps:
        raise BudgetError("no ramp steps")
    errors = np.array([step.error_mv for step in steps])
    if not np.all(np.isfinite(errors)):
        raise BudgetError("a ramp step has an error that is not a number")
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])


def segment_slopes(steps):
    """Slope of the error against the input over each stage-1 segment, in percent."""
    slopes = {}
    for digit, name in SEGMENTS.items():
        inside = [step for step in steps if step.d1 == digit]
        if len(inside) < 3:
            raise BudgetError(f"the {name} segment holds {len(inside)} steps, too few for a slope")
        vin = np.array([step.vin for step in inside])
        error = np.array([step.error_mv for step in inside])
        if np.ptp(vin) <= 0:
            raise BudgetError(f"the {name} segment does not move")
        slopes[name] = 100 * float(np.polyfit(1e3 * vin, error, 1)[0])
    return slopes


def shares(full, without):
    """Each effect's share of the worst step's error and of each segment's slope.

    full: the steps with every effect on; without: effect name to the steps
    with that effect off. The worst step is the full model's, and a share is
    what the error there, or a slope, loses when the effect goes."""
    index, error = worst_step(full)
    slopes = segment_slopes(full)
    result = {}
    for effect, steps in without.items():
        if len(steps) != len(full):
            raise BudgetError(f"the run without {effect} has {len(steps)} steps, not {len(full)}")
        other = segment_slopes(steps)
        result[effect] = {"error_mv": error - steps[index].error_mv,
                          **{f"slope_{name}": slopes[name] - other[name] for name in SEGMENTS.values()}}
    total = {"error_mv": error, **{f"slope_{name}": value for name, value in slopes.items()}}
    summed = {key: sum(share[key] for share in result.values()) for key in total}
    left = {key: total[key] - summed[key] for key in total}
    return {"index": index, "vin_mv": 1e3 * full[index].vin, "total": total, "shares": result,
            "sum": summed, "left": left}


def write_budget(budget, path):
    keys = list(budget["total"])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["effect"] + keys)
        rows = [(name, values) for name, values in budget["shares"].items()]
        rows += [("sum", budget["sum"]), ("left", budget["left"]), ("total", budget["total"])]
        for name, values in rows:
            writer.writerow([name] + [f"{values[key]:.5f}" for key in keys])


def printed(budget):
    """Lines "name = value" of the budget."""
    lines = [f"budget_worst_step = {budget['index']}", f"budget_worst_vin_mv = {budget['vin_mv']:.2f}"]
    rows = list(budget["shares"].items()) + [("sum", budget["sum"]), ("left", budget["left"]),
                                             ("total", budget["total"])]
    for name, values in rows:
        lines.append(f"budget_{name}_error_mv = {values['error_mv']:.5f}")
        for segment in SEGMENTS.values():
            lines.append(f"budget_{name}_slope_{segment}_pct = {values['slope_' + segment]:.5f}")
    return lines
