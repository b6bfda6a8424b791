"""Residue errors of a sine segment, with the sampling network's lag taken off, and the model on the same inputs."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

RATE_HZ = 10e6
POINTS = 4096
SINE_BIN = 409
SINE_HZ = SINE_BIN * RATE_HZ / POINTS
# the segment deck's timing: first tick 0, conversion, tick, read instant before be_sample falls
TZERO_S = 221.875e-9
CONVERSION_S = 100e-9
TICK_S = 6.25e-9
READ_BEFORE_S = 1e-9
AMPLITUDE_V = 0.6 * 10 ** (-1 / 20)
DISCARDED = 4
# conversion of the rising zero crossing's two sides: kept steps 6 and 7
CROSSING = DISCARDED + 6.5
# The table reads the input at the fall of be_sample, which the drivers put a
# little after tick 6.5, so a table made with another bin is far further off.
INPUT_TOLERANCE_MV = 20.0


class SegmentError(ValueError):
    pass


def read_table(path):
    """The columns of a ramp_steps.csv that the segment needs, as arrays."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SegmentError(f"{path}: {error}") from None
    if not rows:
        raise SegmentError(f"{path} holds no steps")
    try:
        table = {name: np.array([float(row[name]) for row in rows])
                 for name in ("vin_mv", "d1", "d2", "residue_mv", "error_mv")}
    except (KeyError, TypeError, ValueError):
        raise SegmentError(f"{path} is not a table of ramp steps") from None
    if not all(np.all(np.isfinite(column)) for column in table.values()):
        raise SegmentError(f"{path} holds a value that is not a number")
    return table


def read_steps(path):
    """Input, first digit and error of each step of a ramp_steps.csv."""
    table = read_table(path)
    return table["vin_mv"], table["d1"].astype(int), table["error_mv"]


def segment_inputs(bin_number, conversions):
    """The input (V) that each conversion of the segment deck reads, discarded ones included."""
    frequency = bin_number * RATE_HZ / POINTS
    crossing = TZERO_S + CROSSING * CONVERSION_S + 6.5 * TICK_S - READ_BEFORE_S
    times = TZERO_S + np.arange(conversions) * CONVERSION_S + 6.5 * TICK_S - READ_BEFORE_S
    return AMPLITUDE_V * np.sin(2 * math.pi * frequency * (times - crossing))


def phases(vin, sine_hz, rate_hz):
    """Phase of the sine at each inner step, from its value and the side that its neighbours show.

    A sampled sine's neighbours differ by 2 A cos(phase) sin(wT), whose sign
    is that of cos(phase) at any rate below half the sample rate."""
    turn = 2 * math.pi * sine_hz / rate_hz
    if abs(math.sin(turn)) < 1e-6:
        raise SegmentError("a sine at half the rate has no slope between its samples")
    amplitude = 1e3 * AMPLITUDE_V
    if np.max(np.abs(vin)) > 1.001 * amplitude:
        raise SegmentError(f"an input of {np.max(np.abs(vin)):.1f} mV exceeds the sine's {amplitude:.1f} mV")
    rising = (vin[2:] - vin[:-2]) * math.sin(turn) >= 0
    angle = np.arcsin(np.clip(vin[1:-1] / amplitude, -1, 1))
    return np.where(rising, angle, math.pi - angle)


def lag_error(phase, lag_s, sine_hz):
    """What reading a sine lag_s late does to its value, mV, at each phase."""
    omega = 2 * math.pi * sine_hz
    return 1e3 * AMPLITUDE_V * (np.sin(phase - omega * lag_s) - np.sin(phase))


def fit(vin, d1, error, sine_hz=SINE_HZ, rate_hz=RATE_HZ, offset=True, lag_ns=None):
    """Offset and lag over the inner steps, and what is left at each.

    The residue of a moving input belongs to the input a little before the
    instant at which the table reads it (the input network's lag and the
    read-out margin); that lag is a timing offset, not a conversion error. It
    is fitted unless lag_ns gives it. At the sine's peaks a lag only shrinks
    the input, as a gain error does, so a segment whose samples all sit near
    its peaks needs the lag given."""
    if len(vin) < 5:
        raise SegmentError(f"{len(vin)} steps are too few to fit a lag")
    phase = phases(np.asarray(vin, dtype=float), sine_hz, rate_hz)
    inner = np.asarray(error, dtype=float)[1:-1]

    def left(lag_s):
        rest = inner - lag_error(phase, lag_s, sine_hz)
        return rest - (np.mean(rest) if offset else 0.0)

    if lag_ns is None:
        if np.max(np.abs(np.cos(phase))) < 0.3:
            raise SegmentError("every step sits near a peak of the sine, where a lag cannot be told from a "
                               "gain error; give the lag")
        grid = np.arange(-20e-9, 20e-9, 0.05e-9)
        costs = [float(np.sum(left(lag) ** 2)) for lag in grid]
        best = grid[int(np.argmin(costs))]
        low, high = best - 0.05e-9, best + 0.05e-9
        for _ in range(60):
            first, second = low + (high - low) / 3, high - (high - low) / 3
            if np.sum(left(first) ** 2) < np.sum(left(second) ** 2):
                high = second
            else:
                low = first
        lag_s = 0.5 * (low + high)
    else:
        lag_s = 1e-9 * lag_ns
    residual = left(lag_s)
    rest = inner - lag_error(phase, lag_s, sine_hz)
    jumps = np.abs(np.diff(d1))[:-1] == 2
    return {
        "lag_ns": 1e9 * lag_s,
        "offset_mv": float(np.mean(rest)) if offset else 0.0,
        "residual_mv": residual,
        "worst_residual_mv": float(np.max(np.abs(residual))),
        "jump_residual_mv": float(np.max(np.abs(residual[jumps]))) if np.any(jumps) else math.nan,
        "jumps": int(np.sum(jumps)),
    }


def against_model(vin, d1, error, model_error, sine_hz=SINE_HZ, rate_hz=RATE_HZ, lag_ns=None):
    """The transistors against the model, step by step, with only the lag taken off.

    The model takes its input at the instant of sampling, so what separates
    the two once the lag is off is what the model leaves out."""
    if len(model_error) != len(error):
        raise SegmentError(f"the model has {len(model_error)} steps, the transistors {len(error)}")
    return fit(vin, d1, np.asarray(error) - np.asarray(model_error), sine_hz, rate_hz, offset=False, lag_ns=lag_ns)


def model_errors(parameters, bin_number, vin_mv, folder):
    """The model's residue error at each kept step of the segment, from its parameter file.

    The kept steps take the inputs that the transistor table read, and the
    discarded conversions the sine's own values."""
    from foyfront import model

    root = Path(__file__).resolve().parents[2]
    kept = list(1e-3 * np.asarray(vin_mv))
    inputs = list(segment_inputs(bin_number, DISCARDED)) + kept
    path = model.write_inputs(inputs, Path(folder) / "segment_inputs.txt")
    compiled = model.compile_model(root, model.MODEL_SOURCES, Path(folder) / "segment_model.vvp")
    records = model.run_model(compiled, parameters, Path(folder) / "segment_model.csv", [f"+inputs={path}"])
    return model.pattern_steps(records, kept)


def main(argv=None):
    parser = argparse.ArgumentParser(description="residue errors of a sine segment, lag taken off")
    parser.add_argument("steps", nargs="?", help="ramp_steps.csv (default: in $SIGNOFF_DIR)")
    # signoff sets SIGNOFF_BIN when the deck runs with --at bin=N
    default_bin = int(float(os.environ.get("SIGNOFF_BIN", SINE_BIN)))
    parser.add_argument("--bin", type=int, default=default_bin,
                        help="bin of 4096 at 10 MS/s (default $SIGNOFF_BIN, else 409)")
    parser.add_argument("--lag-ns", type=float, help="the input network's lag, where the segment cannot give it")
    parser.add_argument("--model-params", help="the model's parameter file at the same corner, to compare with")
    args = parser.parse_args(argv)
    path = Path(args.steps or Path(os.environ.get("SIGNOFF_DIR", ".")) / "ramp_steps.csv")
    sine_hz = args.bin * RATE_HZ / POINTS
    try:
        table = read_table(path)
        vin, d1 = table["vin_mv"], table["d1"].astype(int)
        sine = 1e3 * segment_inputs(args.bin, DISCARDED + len(vin))[DISCARDED:]
        if np.max(np.abs(sine - vin)) > INPUT_TOLERANCE_MV:
            raise SegmentError(f"{path} was not made with bin {args.bin}: its inputs differ from the sine's")
        result = fit(vin, d1, table["error_mv"], sine_hz=sine_hz, lag_ns=args.lag_ns)
        if args.model_params:
            from foyfront.model import ModelError

            try:
                steps = model_errors(args.model_params, args.bin, vin, path.parent)
            except ModelError as failure:
                raise SegmentError(f"model: {failure}") from None
            compared = against_model(vin, d1, table["error_mv"], [step.error_mv for step in steps],
                                     sine_hz=sine_hz, lag_ns=args.lag_ns if args.lag_ns is not None else result["lag_ns"])
    except SegmentError as error:
        print(f"sine_segment: {error}", file=sys.stderr)
        return 1
    for name in ("lag_ns", "offset_mv", "worst_residual_mv", "jump_residual_mv", "jumps"):
        print(f"{name} = {result[name]:.4g}")
    if args.model_params:
        print(" step   vin_mV  transistors_mV  model_mV  difference_mV")
        for index, residual in enumerate(compared["residual_mv"], start=1):
            print(f"{index:5d} {vin[index]:8.1f} {table['error_mv'][index]:15.4f} {steps[index].error_mv:9.4f}"
                  f" {residual:14.4f}")
        print(f"model_difference_mv = {compared['worst_residual_mv']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
