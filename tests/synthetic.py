"""Synthetic ngspice raw files of the ramp bench, with known answers."""

import numpy as np

TICK = 6.25e-9
CONVERSION = 100e-9
START = 221.875e-9
VDD = 1.8


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([vectors[name] for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for point, row in enumerate(table):
                handle.write((f" {point}\t" + "\n\t".join(f"{v:.12e}" for v in row) + "\n").encode())


def digit(value):
    return {1: (1, 1), 0: (0, 1), -1: (0, 0)}[value]


def ramp_vectors(steps=8, errors_mv=None, swap_edge=False, vref=0.6, step_s=0.25e-9,
                 repeats=(), quiet_banks=(), first_cm_v=0.9, levels=None):
    """A ramp run of an ideal front end, with errors_mv (input referred) added to the residues.

    Steps in repeats are unfolded from the same bank as the step before, steps in
    quiet_banks leave both banks' plates together, and first_cm_v is the residue's
    common mode in the first kept conversion. Levels, when given, replace the
    ramp's inputs (V differential, one a step)."""
    errors_mv = errors_mv or {}
    if levels is not None:
        steps = len(levels)
    conversions = steps + 5
    stop = START + conversions * CONVERSION + 10e-9
    time = np.arange(0.0, stop, step_s)
    phase = np.mod(time - 3.125e-9, TICK) / TICK
    clock = np.where(phase < 0.5, VDD, 0.0)

    conversion = np.floor((time - START) / CONVERSION).astype(int)
    tick = (time - START - conversion * CONVERSION) / TICK
    running = time >= START
    high = running & (tick >= 0) & (tick < 6.5)
    if swap_edge:
        high = running & (tick >= 6.5) & (tick < 13)
    sample = np.where(high, VDD, 0.0)

    if levels is None:
        levels = -0.6 + (np.arange(steps) + 0.5) * 1.2 / steps
    vin = np.full_like(time, levels[0])
    residue = np.zeros_like(time)
    common = np.full_like(time, 0.9)
    plates = {f"{bank}{plate}": np.full_like(time, 0.9) for bank in "ab" for plate in ("fp", "fn", "dp", "dn")}
    bank = "b"
    bits = {name: np.zeros_like(time) for name in
            ("d1_1", "d1_0", "d2_1", "d2_0", "coarse_2", "coarse_1", "coarse_0")}
    for k, level in enumerate(levels):
        start = START + (3 + k) * CONVERSION + 9 * TICK
        vin[time >= start] = level
        d1 = 1 if level > vref / 4 else (0 if level > -vref / 4 else -1)
        first = 2 * level - d1 * vref
        d2 = 1 if first > vref / 4 else (0 if first > -vref / 4 else -1)
        value = 4 * level - 2 * d1 * vref - d2 * vref + 4e-3 * errors_mv.get(k, 0.0)
        window = (time >= START + (DISCARD + k + 1) * CONVERSION) & (time < START + (DISCARD + k + 2) * CONVERSION)
        residue[window] = value
        if k == 0:
            common[window] = first_cm_v
        bank = bank if k in repeats else ("a" if bank == "b" else "b")
        if k not in quiet_banks:
            plates[f"{bank}fp"][window] = common[window] + value / 2
            plates[f"{bank}fn"][window] = common[window] - value / 2
            plates[f"{bank}dp"][window] = 0.9 + d2 * vref / 2
            plates[f"{bank}dn"][window] = 0.9 - d2 * vref / 2
        for name, bit in zip(("d1_1", "d1_0"), digit(d1)):
            bits[name][window] = VDD * bit
        for name, bit in zip(("d2_1", "d2_0"), digit(d2)):
            bits[name][window] = VDD * bit
        code = 2 * d1 + d2 + 3
        for shift, name in zip((2, 1, 0), ("coarse_2", "coarse_1", "coarse_0")):
            bits[name][window] = VDD * ((code >> shift) & 1)

    vectors = {
        "time": time,
        "v(vinpsrc)": 0.9 + vin / 2, "v(vinnsrc)": 0.9 - vin / 2,
        "v(refpsrc)": np.full_like(time, 0.9 + vref / 2), "v(refnsrc)": np.full_like(time, 0.9 - vref / 2),
        "v(refp)": np.full_like(time, 0.9 + vref / 2), "v(refn)": np.full_like(time, 0.9 - vref / 2),
        "v(vcm)": np.full_like(time, 0.9),
        "v(betp)": 0.9 + residue / 2, "v(betn)": 0.9 - residue / 2,
        "v(bebp)": np.full_like(time, 0.9), "v(bebn)": np.full_like(time, 0.9),
        "v(resp)": common + residue / 2, "v(resn)": common - residue / 2,
        "v(be_sample)": sample, "v(clk)": clock,
    }
    vectors.update({f"v({name})": wave for name, wave in bits.items()})
    vectors.update({f"v(xdut.xmdac1.bk{name[0]}_{name[1:]})": wave for name, wave in plates.items()})
    return vectors


DISCARD = 4
