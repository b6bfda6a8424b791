"""Residue error and output codes of the ramp bench."""

import argparse
import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from foyfront.rawfile import RawFileError, read_raw, vector

CONVERSION_S = 100e-9
TICK_S = 6.25e-9
DISCARDED = 4
# read instants relative to the fall of be_sample (stage-1 sampling is the same edge)
INPUT_BEFORE_S = 1e-9
RESIDUE_BEFORE_S = 0.3e-9
DIGITS_AFTER_S = 2e-9
# bank plates in the stage-1 core, f halves on out2 and d halves on dac2 while unfolded
BANKS = {"A": "xdut.xmdac1.bka", "B": "xdut.xmdac1.bkb"}
# the unfolded bank must carry this much more than the other, differential
# the unfolded bank's f plates sit on the stage-2 outputs through closed switches
BANK_RATIO = 0.1


class RampError(ValueError):
    pass


@dataclass
class Step:
    index: int
    vin: float
    vref: float
    d1: int
    d2: int
    coarse: int
    bank: str
    residue: float
    ideal_residue: float
    error_mv: float
    code: int
    ideal_code: int


def falling_edges(time, wave, level):
    """Times where wave crosses level going down, interpolated."""
    above = wave > level
    where = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[where], time[where + 1]
    v0, v1 = wave[where], wave[where + 1]
    return t0 + (v0 - level) * (t1 - t0) / (v0 - v1)


def digit(high, low):
    """Stage digit from its two output bits: 00 = -1, 01 = 0, 11 = +1."""
    if high and low:
        return 1
    if low and not high:
        return 0
    if not high and not low:
        return -1
    raise RampError("digit code 10 is not a legal code")


def ideal_code(vin, vref):
    return int(np.clip(np.floor((vin / vref + 1.0) * 512.0), 0, 1023))


def output_code(residue, vref, d1, d2):
    back_end = int(np.clip(np.floor((residue / vref + 1.0) * 128.0), 0, 255))
    return int(np.clip(back_end + 128 * (2 * d1 + d2 + 3), 0, 1023))


def check_edges(time, clock, falls, logic_high):
    """Every fall of be_sample must follow a falling clock edge, once a conversion."""
    if len(falls) < DISCARDED + 2:
        raise RampError(f"only {len(falls)} falls of be_sample; the run is too short")
    spacing = np.diff(falls)
    if np.any(np.abs(spacing - CONVERSION_S) > 0.02 * CONVERSION_S):
        raise RampError("be_sample does not fall once every conversion")
    clock_falls = falling_edges(time, clock, logic_high / 2)
    if len(clock_falls) == 0:
        raise RampError("no clock edges in the raw file")
    for fall in falls:
        lead = fall - clock_falls
        if not np.any((lead > -0.05 * TICK_S) & (lead < 0.3 * TICK_S)):
            raise RampError(f"be_sample falls at {fall * 1e9:.2f} ns, not just after a falling clock edge")


def unfolded_bank(distance):
    """Bank whose f plates lie nearest the stage-2 outputs.

    The unfolded bank's f plates are on out2 through closed switches, within
    microvolts of it, while the other bank's are on out1 in unity feedback.
    This holds at any residue, where the plates' own voltages do not."""
    ranked = sorted(distance, key=distance.get)
    if distance[ranked[0]] > BANK_RATIO * distance[ranked[1]]:
        raise RampError("the bank plates do not show which bank is in stage 2")
    return ranked[0]


def analyse(raw):
    time = vector(raw, "time")
    sample = vector(raw, "be_sample")
    clock = vector(raw, "clk")
    logic_high = float(np.max(sample))
    if logic_high < 1.0:
        raise RampError("be_sample never reaches a logic high")
    falls = falling_edges(time, sample, logic_high / 2)
    check_edges(time, clock, falls, logic_high)

    def at(name, when):
        return float(np.interp(when, time, vector(raw, name)))

    def bit(name, when):
        return at(name, when) > logic_high / 2

    steps = []
    count = len(falls) - DISCARDED - 1
    for index in range(count):
        taken = falls[DISCARDED + index] - INPUT_BEFORE_S
        sampled = falls[DISCARDED + index + 1] - RESIDUE_BEFORE_S
        held = falls[DISCARDED + index + 1] + DIGITS_AFTER_S
        if held > time[-1]:
            raise RampError("the run ends before the last residue is held")
        vin = at("vinpsrc", taken) - at("vinnsrc", taken)
        vref = at("refpsrc", taken) - at("refnsrc", taken)
        d1 = digit(bit("d1_1", held), bit("d1_0", held))
        d2 = digit(bit("d2_1", held), bit("d2_0", held))
        coarse = 4 * bit("coarse_2", held) + 2 * bit("coarse_1", held) + bit("coarse_0", held)
        # The bank that took this step is unfolded into stage 2 when the back end samples.
        bank = unfolded_bank({
            name: abs(at(f"{path}_fp", sampled) - at("resp", sampled))
            + abs(at(f"{path}_fn", sampled) - at("resn", sampled))
            for name, path in BANKS.items()})
        # The back end takes its charge when its bottom-plate switches open at
        # the fall of be_sample, so the residue is the voltage across its
        # capacitors just before; after the fall the floating plates carry the
        # top switches' charge, which belongs to the back end.
        residue = ((at("betp", sampled) - at("bebp", sampled))
                   - (at("betn", sampled) - at("bebn", sampled)))
        ideal = 4 * vin - 2 * d1 * vref - d2 * vref
        steps.append(Step(
            index=index, vin=vin, vref=vref, d1=d1, d2=d2, coarse=coarse, bank=bank,
            residue=residue, ideal_residue=ideal,
            error_mv=1e3 * (residue - ideal) / 4,
            code=output_code(residue, vref, d1, d2), ideal_code=ideal_code(vin, vref)))
    if not steps:
        raise RampError("no kept steps")

    first = falls[DISCARDED + 1] - RESIDUE_BEFORE_S
    summary = {
        "error_mv": max(abs(step.error_mv) for step in steps),
        "code_errors": sum(abs(step.code - step.ideal_code) > 1 for step in steps),
        "coarse_errors": sum(step.coarse != 2 * step.d1 + step.d2 + 3 for step in steps),
        "bank_repeats": sum(a.bank == b.bank for a, b in zip(steps, steps[1:])),
        "refp_pin_v": float(np.mean([at("refp", falls[DISCARDED + s.index]) for s in steps])),
        "refn_pin_v": float(np.mean([at("refn", falls[DISCARDED + s.index]) for s in steps])),
        "first_cm_v": 0.5 * (at("resp", first) + at("resn", first)),
        "steps": len(steps),
    }
    return steps, summary


def write_table(steps, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["step", "vin_mv", "d1", "d2", "coarse", "bank", "residue_mv",
                         "ideal_mv", "error_mv", "code", "ideal_code"])
        for step in steps:
            writer.writerow([step.index, f"{1e3 * step.vin:.3f}", step.d1, step.d2, step.coarse,
                             step.bank, f"{1e3 * step.residue:.3f}", f"{1e3 * step.ideal_residue:.3f}",
                             f"{step.error_mv:.4f}", step.code, step.ideal_code])


def main(argv=None):
    parser = argparse.ArgumentParser(description="ramp residue error from a ramp.raw")
    parser.add_argument("raw", nargs="?", help="raw file (default: $SIGNOFF_DIR/ramp.raw)")
    parser.add_argument("--table", help="per-step CSV (default: beside the raw file)")
    parser.add_argument("--steps", action="store_true", help="print each step")
    args = parser.parse_args(argv)

    raw_path = Path(args.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / "ramp.raw")
    try:
        steps, summary = analyse(read_raw(raw_path))
    except (RawFileError, RampError, OSError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1

    write_table(steps, args.table or raw_path.with_name("ramp_steps.csv"))
    if args.steps:
        print(" step   vin_mV  D1 D2 bank  residue_mV  error_mV  code ideal")
        for step in steps:
            print(f"{step.index:5d} {1e3 * step.vin:8.2f} {step.d1:3d} {step.d2:2d}    {step.bank}"
                  f" {1e3 * step.residue:10.2f} {step.error_mv:9.4f} {step.code:5d} {step.ideal_code:5d}")
    for name in ("error_mv", "code_errors", "coarse_errors", "bank_repeats",
                 "refp_pin_v", "refn_pin_v", "first_cm_v"):
        value = summary[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
