"""Parallel transistor fingers of an extracted netlist joined into one device each.

Magic extracts every finger as a transistor of its own, which multiplies the
devices that a whole-circuit run evaluates. Fingers with the same model, gate,
body, width, length and source-drain pair are one device: they become a single
instance with m and mult equal to the finger count (mult keeps the mismatch of
the whole area), with the mean junction of a finger. Capacitors and everything
else pass through unchanged.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field

from foyfront.units import UnitError, spice_number

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("as", "ad", "ps", "pd")


class FingerError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict
    count: int = 1
    junction: dict = field(default_factory=dict)

    def key(self):
        sizes = tuple(sorted((k, v) for k, v in self.params.items() if k not in JUNCTION))
        return (self.model, self.gate, self.body, frozenset((self.drain, self.source)), sizes)


def parse_device(words, number):
    if len(words) < 6:
        raise FingerError(f"line {number}: transistor with too few nodes: {' '.join(words)}")
    name, drain, gate, source, body, model = words[:6]
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise FingerError(f"line {number}: bad parameter {word!r}")
        try:
            params[key.lower()] = spice_number(value)
        except UnitError as error:
            raise FingerError(f"line {number}: {error}") from error
    for needed in ("w", "l"):
        if needed not in params:
            raise FingerError(f"line {number}: transistor {name} has no {needed}")
    return Device(name, drain, gate, source, body, model, params)


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((len(lines) + 1, raw))
    return lines


def merge(text):
    """The netlist text with parallel fingers joined; returns (text, fingers in, devices out)."""
    out = []
    groups = {}
    order = []
    inside = False
    fingers = 0
    ended = True

    def flush():
        for key in order:
            device = groups[key]
            mean = {k: device.junction[k] / device.count for k in JUNCTION}
            params = {k: v for k, v in device.params.items() if k not in JUNCTION and k not in ("m", "mult")}
            words = [device.name, device.drain, device.gate, device.source, device.body, device.model]
            words += [f"{k}={v:.6g}" for k, v in params.items()]
            words += [f"{k}={mean[k]:.6g}" for k in JUNCTION]
            if device.count > 1:
                words += [f"m={device.count}", f"mult={device.count}"]
            out.append(" ".join(words))
        groups.clear()
        order.clear()

    for number, line in join_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside, ended = True, False
            out.append(line)
            continue
        if keyword == ".ends":
            flush()
            inside, ended = False, True
            out.append(line)
            continue
        if inside and keyword.startswith("x") and any(MOS.match(word) for word in words[1:]):
            if len(words) < 6 or not MOS.match(words[5]):
                raise FingerError(f"line {number}: transistor without four nodes: {line!r}")
            device = parse_device(words, number)
            if device.params.get("m", 1) != 1 or device.params.get("mult", 1) != 1:
                raise FingerError(f"line {number}: {device.name} is already multiplied")
            fingers += 1
            key = device.key()
            first = groups.get(key)
            # a finger drawn the other way round has its drain and source junctions swapped
            flipped = first is not None and first.drain != device.drain
            junction = {k: device.params.get(k, 0.0) for k in JUNCTION}
            if flipped:
                junction = {"as": junction["ad"], "ad": junction["as"], "ps": junction["pd"], "pd": junction["ps"]}
            if first is None:
                device.junction = junction
                groups[key] = device
                order.append(key)
            else:
                first.count += 1
                for k in JUNCTION:
                    first.junction[k] += junction[k]
            continue
        out.append(line)
    if not ended:
        raise FingerError("the netlist ends inside a subcircuit")
    return "\n".join(out) + "\n", fingers, sum(1 for line in out if _is_mos(line))


def _is_mos(line):
    words = line.split()
    return len(words) >= 6 and words[0].lower().startswith("x") and bool(MOS.match(words[5]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="join parallel fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        text = open(args.netlist).read()
        merged, fingers, devices = merge(text)
    except (OSError, FingerError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(f"* {args.netlist} with parallel fingers joined by python/foyfront/fingers.py\n")
        handle.write(merged)
    print(f"fingers: {fingers} transistors in, {devices} out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
