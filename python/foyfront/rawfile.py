"""Reader for ngspice raw files (binary or ASCII, real data)."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def _header(lines):
    fields = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            count = int(fields.get("no. variables", -1))
            if count <= 0:
                raise RawFileError("raw file: variable count missing before the variable list")
            for _ in range(count):
                if index >= len(lines):
                    raise RawFileError("raw file: variable list cut short")
                parts = lines[index].split()
                index += 1
                if len(parts) < 3 or not parts[0].isdigit():
                    raise RawFileError(f"raw file: bad variable line {lines[index - 1]!r}")
                names.append(parts[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line.split(":")[0].lower()
        if ":" not in line:
            raise RawFileError(f"raw file: unexpected header line {line!r}")
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()
    raise RawFileError("raw file: no Binary: or Values: section")


def read_raw(path):
    """Return a dict of name -> numpy array for the first plot of a raw file."""
    data = Path(path).read_bytes()
    marker_binary = data.find(b"Binary:\n")
    marker_values = data.find(b"Values:\n")
    markers = [m for m in (marker_binary, marker_values) if m >= 0]
    if not markers:
        raise RawFileError(f"{path}: no data section")
    start = min(markers)
    marker_length = len(b"Binary:\n")
    try:
        header_text = data[: start + marker_length].decode("ascii")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: header is not text") from error
    fields, names, kind = _header(header_text.splitlines())

    flags = fields.get("flags", "")
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not read here")
    try:
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: point count missing") from error
    count = len(names)
    if points <= 0:
        raise RawFileError(f"{path}: no points")

    body = data[start + marker_length:]
    if kind == "binary":
        needed = points * count * 8
        if len(body) < needed:
            raise RawFileError(f"{path}: data cut short ({len(body)} of {needed} bytes)")
        values = np.frombuffer(body[:needed], dtype="<f8").reshape(points, count)
    else:
        values = _ascii_values(body.decode("ascii", errors="strict"), points, count, path)

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds NaN or infinite values")
    time = values[:, 0]
    if count and names[0] == "time" and np.any(np.diff(time) <= 0):
        raise RawFileError(f"{path}: time does not increase")
    return {name: values[:, column].copy() for column, name in enumerate(names)}


def _ascii_values(text, points, count, path):
    tokens = text.split()
    values = np.empty((points, count))
    position = 0
    for point in range(points):
        if position >= len(tokens) or int(tokens[position]) != point:
            raise RawFileError(f"{path}: ASCII point {point} missing")
        position += 1
        for column in range(count):
            if position >= len(tokens):
                raise RawFileError(f"{path}: ASCII data cut short at point {point}")
            values[point, column] = float(tokens[position].split(",")[0])
            position += 1
    return values


def vector(raw, name):
    """Look a vector up as ngspice names it, with or without v()."""
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in raw:
            return raw[candidate]
    raise RawFileError(f"vector {name} is not in the raw file")
