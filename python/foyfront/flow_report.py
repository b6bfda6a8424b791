"""Figures of the routed sequencer from the flow's corner reports."""

import argparse
import math
import sys
from pathlib import Path

HEADER = "foyfront_logic sign-off report"
FOOTER = "end of report"
TIMING_CORNERS = ("slow", "fast")
POWER_CORNER = "tt"
TIMING_KEYS = {"constraint_warnings", "electrical_violations", "setup_slack_ns", "hold_slack_ns"}
POWER_KEYS = {"activity", "power_mw", "die_area_um2", "cell_area_um2",
              "drc_violations", "antenna_violations", "unrouted_nets"}
COUNTS = {"constraint_warnings", "electrical_violations", "drc_violations", "antenna_violations",
          "unrouted_nets"}
# a slack this large means that no constrained path reached the check
NO_PATH_NS = 1e3


class FlowReportError(ValueError):
    pass


def parse(text, source="report"):
    """Corner name and values of one corner report."""
    lines = text.splitlines()
    if not lines or lines[0] != HEADER:
        raise FlowReportError(f"{source}: not a sign-off report")
    if lines[-1] != FOOTER:
        raise FlowReportError(f"{source}: truncated, no '{FOOTER}'")
    corner = None
    values = {}
    for number, line in enumerate(lines[1:-1], start=2):
        key, _, value = line.partition(" ")
        if key == "corner" and corner is None and number == 2:
            corner = value
            continue
        if key == "liberty" and value:
            continue
        if key not in TIMING_KEYS | POWER_KEYS:
            raise FlowReportError(f"{source} line {number}: unknown line '{line}'")
        if key in values:
            raise FlowReportError(f"{source} line {number}: {key} given twice")
        try:
            number_value = int(value) if key in COUNTS else float(value)
        except ValueError as bad:
            raise FlowReportError(f"{source} line {number}: {key} is '{value}'") from bad
        if not math.isfinite(number_value) or (key in COUNTS and number_value < 0):
            raise FlowReportError(f"{source} line {number}: {key} is {value}")
        values[key] = number_value
    if corner is None:
        raise FlowReportError(f"{source}: no corner line")
    expected = TIMING_KEYS if corner in TIMING_CORNERS else POWER_KEYS if corner == POWER_CORNER else None
    if expected is None:
        raise FlowReportError(f"{source}: unknown corner '{corner}'")
    if set(values) != expected:
        missing = sorted(expected - set(values))
        extra = sorted(set(values) - expected)
        raise FlowReportError(f"{source}: corner {corner} lacks {missing} or has {extra}")
    return corner, values


def figures(reports):
    """Bench figures from the parsed reports of the slow, fast and tt corners."""
    corners = dict(reports)
    if sorted(corners) != sorted(TIMING_CORNERS + (POWER_CORNER,)):
        raise FlowReportError(f"reports of corners {sorted(corners)}, not slow, fast and tt")
    for corner in TIMING_CORNERS:
        values = corners[corner]
        for key in ("constraint_warnings", "electrical_violations"):
            if values[key]:
                raise FlowReportError(f"corner {corner}: {key} {values[key]}")
        for key in ("setup_slack_ns", "hold_slack_ns"):
            if abs(values[key]) >= NO_PATH_NS:
                raise FlowReportError(f"corner {corner}: {key} {values[key]} reaches no path")
    layout = corners[POWER_CORNER]
    return {
        "violations": layout["drc_violations"] + layout["antenna_violations"] + layout["unrouted_nets"],
        "setup_slack_ns": min(corners[c]["setup_slack_ns"] for c in TIMING_CORNERS),
        "hold_slack_ns": min(corners[c]["hold_slack_ns"] for c in TIMING_CORNERS),
        "area_um2": layout["die_area_um2"],
        "cell_area_um2": layout["cell_area_um2"],
        "power_mw": layout["power_mw"],
    }


def read(paths):
    reports = []
    for path in paths:
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as missing:
            raise FlowReportError(f"{path}: {missing.strerror}") from missing
        reports.append(parse(text, str(path)))
    if len({corner for corner, _ in reports}) != len(reports):
        raise FlowReportError("two reports of the same corner")
    return figures(reports)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", nargs="+", help="corner reports written by flow/report.tcl")
    args = parser.parse_args(argv)
    try:
        values = read(args.reports)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
