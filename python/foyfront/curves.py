"""Curves that the benches leave in their run folders: ramp steps, loop gain, model spectrum and linearity."""

import csv
import json
import math
import re
from pathlib import Path

import numpy as np

STEP_COLUMNS = ["step", "vin_mv", "d1", "d2", "coarse", "bank", "residue_mv",
                "ideal_mv", "error_mv", "code", "ideal_code"]
SPECTRUM_COLUMNS = ["bin", "freq_hz", "power_dbfs"]
LINEARITY_COLUMNS = ["code", "dnl_lsb", "inl_lsb"]
SWEEP_COLUMNS = ["bin", "freq_hz", "sndr_db"]
LOOP_COLUMNS = ["frequency", "gain_db", "gain_deg"]
LOOP_FILE = "loop_gain.data"
# bins each side of the carrier that hold its own leakage, not a spur
CARRIER_GUARD = 3


class CurveError(ValueError):
    """A curve that is there but can't be read."""


class CurveMissing(CurveError):
    """A curve that the run did not leave."""


def _table(path, columns, text_columns=(), silent_columns=()):
    path = Path(path)
    if not path.is_file():
        raise CurveMissing(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        lines = list(reader)
    if header != columns:
        raise CurveError(f"{path}: header {header} is not {columns}")
    if not lines:
        raise CurveError(f"{path} holds no rows")
    if any(len(line) != len(columns) for line in lines):
        raise CurveError(f"{path}: a row does not have {len(columns)} columns")
    rows = [dict(zip(columns, line)) for line in lines]
    table = {}
    for name in columns:
        if name in text_columns:
            table[name] = [row[name] for row in rows]
            continue
        try:
            table[name] = np.array([float(row[name]) for row in rows])
        except (TypeError, ValueError) as bad:
            raise CurveError(f"{path}: column {name} holds a value that is not a number") from bad
        values = table[name]
        # a bin with no power at all reads -inf dB, such as DC after its mean is taken off
        if name in silent_columns:
            values = values[values != -np.inf]
        if not np.all(np.isfinite(values)):
            raise CurveError(f"{path}: column {name} holds a value that is not finite")
    return table


def read_steps(path):
    """A ramp_steps.csv of foyfront.ramp, or the model's model_ramp_steps.csv."""
    table = _table(path, STEP_COLUMNS, text_columns=("bank",))
    if np.any(np.diff(table["vin_mv"]) <= 0):
        raise CurveError(f"{path}: the input does not rise from step to step")
    return table


def read_spectrum(path):
    table = _table(path, SPECTRUM_COLUMNS, silent_columns=("power_dbfs",))
    if np.any(np.diff(table["bin"]) != 1) or np.any(np.diff(table["freq_hz"]) <= 0):
        raise CurveError(f"{path}: bins are not consecutive")
    if len(table["bin"]) < 2 * CARRIER_GUARD + 3:
        raise CurveError(f"{path}: too few bins")
    return table


def read_linearity(path):
    table = _table(path, LINEARITY_COLUMNS)
    if np.any(np.diff(table["code"]) != 1):
        raise CurveError(f"{path}: codes are not consecutive")
    return table


def read_sweep(path):
    """SNDR of the model at each bin of its sweep, model_sndr_frequency.csv."""
    table = _table(path, SWEEP_COLUMNS)
    if np.any(np.diff(table["freq_hz"]) <= 0):
        raise CurveError(f"{path}: frequencies do not rise")
    if np.any(table["sndr_db"] <= 0) or np.any(table["sndr_db"] > 200):
        raise CurveError(f"{path}: an SNDR is not a figure in dB")
    return table


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise CurveMissing(f"{path} is missing")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as bad:
        raise CurveError(f"{path}: not JSON ({bad})") from bad
    if not isinstance(params, dict) or not params:
        raise CurveError(f"{path}: no parameters")
    return params


def read_loop(path):
    """Loop gain written by ngspice's wrdata (wr_singlescale, wr_vecnames) in core_loop.sp."""
    path = Path(path)
    if not path.is_file():
        raise CurveMissing(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != LOOP_COLUMNS:
        raise CurveError(f"{path}: header {lines[0] if lines else None} is not {LOOP_COLUMNS}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as bad:
        raise CurveError(f"{path}: a line is not three numbers") from bad
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 2:
        raise CurveError(f"{path}: not a table of three columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise CurveError(f"{path}: frequencies do not rise, or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(LOOP_COLUMNS)}


def crossover(loop):
    """Unity-gain frequency, phase there and phase margin, read as core_loop.sp measures them.

    ngspice's 'meas when gain_db=0 fall=1' and 'find at=' interpolate linearly
    in frequency, so we do the same and get the printed pm_deg back."""
    frequency, gain, phase = loop["frequency"], loop["gain_db"], loop["gain_deg"]
    if not (gain[0] > 0 > gain[-1]):
        raise CurveError("the loop gain does not cross 0 dB from above")
    falls = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    index = falls[0]
    share = gain[index] / (gain[index] - gain[index + 1])
    unity = frequency[index] + share * (frequency[index + 1] - frequency[index])
    at_unity = float(np.interp(unity, frequency, phase))
    return float(unity), at_unity, 180.0 + at_unity


def sfdr(spectrum):
    """Carrier bin, its power and the spurious-free range to the largest other bin, DC left out."""
    power = spectrum["power_dbfs"]
    carrier = int(np.argmax(power[1:])) + 1
    spurs = np.ones(len(power), dtype=bool)
    spurs[0] = False
    spurs[max(carrier - CARRIER_GUARD, 0):carrier + CARRIER_GUARD + 1] = False
    if not np.any(spurs):
        raise CurveError("no bin outside the carrier")
    spur = int(np.flatnonzero(spurs)[np.argmax(power[spurs])])
    return {"carrier_bin": carrier, "carrier_dbfs": float(power[carrier]),
            "spur_bin": spur, "sfdr_db": float(power[carrier] - power[spur])}


def printed(folder, name):
    """Last 'name = number' that a bench printed into a log of its run folder, or None."""
    found = None
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    for log in sorted(Path(folder).glob("*.log")):
        for text in pattern.findall(log.read_text(errors="replace")):
            try:
                found = float(text)
            except ValueError as bad:
                raise CurveError(f"{log}: {name} = {text} is not a number") from bad
    return found


def worst_error(steps):
    return float(np.max(np.abs(steps["error_mv"])))


def largest(values):
    values = np.asarray(values)
    if not len(values) or not np.all(np.isfinite(values)):
        raise CurveError("no finite values")
    return float(np.max(np.abs(values)))


def close(a, b, absolute):
    return math.isfinite(a) and math.isfinite(b) and abs(a - b) <= absolute
