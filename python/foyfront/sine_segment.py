"""Residue errors of a sine segment, with the sampling network's lag taken off."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

RATE_HZ = 10e6
SINE_HZ = 409 * 10e6 / 4096


class SegmentError(ValueError):
    pass


def read_steps(path):
    """Input, first digit and error of each step of a ramp_steps.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SegmentError(f"{path}: {error}") from None
    if not rows:
        raise SegmentError(f"{path} holds no steps")
    try:
        vin = np.array([float(row["vin_mv"]) for row in rows])
        d1 = np.array([int(row["d1"]) for row in rows])
        error = np.array([float(row["error_mv"]) for row in rows])
    except (KeyError, TypeError, ValueError):
        raise SegmentError(f"{path} is not a table of ramp steps") from None
    if not np.all(np.isfinite(vin)) or not np.all(np.isfinite(error)):
        raise SegmentError(f"{path} holds a value that is not a number")
    return vin, d1, error


def slopes(vin, sine_hz, rate_hz):
    """Input slope at each inner step in mV/ns, from its neighbours.

    A central difference of a sampled sine reads its slope short by
    sin(wT)/(wT), which is put back."""
    turn = 2 * math.pi * sine_hz / rate_hz
    difference = (vin[2:] - vin[:-2]) * rate_hz / 2
    return 1e-9 * difference * turn / math.sin(turn)


def fit(vin, d1, error, sine_hz=SINE_HZ, rate_hz=RATE_HZ):
    """Offset and lag fitted over the inner steps, and what is left at each.

    The residue of a moving input belongs to the input a little before the
    instant at which the table reads it (the input network's lag and the
    read-out margin); that lag is a timing offset, not a conversion error."""
    if len(vin) < 5:
        raise SegmentError(f"{len(vin)} steps are too few to fit a lag")
    slope = slopes(vin, sine_hz, rate_hz)
    inner = error[1:-1]
    matrix = np.column_stack([np.ones_like(slope), slope])
    if np.ptp(slope) < 1e-3:
        raise SegmentError("the input hardly moves, so no lag can be fitted")
    (offset, lag), *_ = np.linalg.lstsq(matrix, inner, rcond=None)
    residual = inner - matrix @ np.array([offset, lag])
    jumps = np.abs(np.diff(d1))[:-1] == 2
    return {
        "lag_ns": float(-lag),
        "offset_mv": float(offset),
        "residual_mv": residual,
        "worst_residual_mv": float(np.max(np.abs(residual))),
        "jump_residual_mv": float(np.max(np.abs(residual[jumps]))) if np.any(jumps) else math.nan,
        "jumps": int(np.sum(jumps)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="residue errors of a sine segment, lag taken off")
    parser.add_argument("steps", nargs="?", help="ramp_steps.csv (default: in $SIGNOFF_DIR)")
    parser.add_argument("--sine-hz", type=float, default=SINE_HZ)
    args = parser.parse_args(argv)
    path = Path(args.steps or Path(os.environ.get("SIGNOFF_DIR", ".")) / "ramp_steps.csv")
    try:
        result = fit(*read_steps(path), sine_hz=args.sine_hz)
    except SegmentError as error:
        print(f"sine_segment: {error}", file=sys.stderr)
        return 1
    for name in ("lag_ns", "offset_mv", "worst_residual_mv", "jump_residual_mv", "jumps"):
        print(f"{name} = {result[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
