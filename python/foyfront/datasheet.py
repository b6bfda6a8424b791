"""doc/datasheet.md and its plots, from the last sign-off runs in build/signoff."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from foyfront import curves, plots
from foyfront.report import (ReportError, ReportMissing, load_config, pending_reason, read_pending,
                             read_run, run_commit)

CONFIGS = ("foyfront", "mdac1_core", "crossed")
SAMPLE_RATE_HZ = 10e6
PLOTS = {"residue": "datasheet_residue.png", "spectrum": "datasheet_spectrum.png",
         "sndr_frequency": "datasheet_sndr_frequency.png",
         "loop": "datasheet_loop.png", "linearity": "datasheet_linearity.png"}
# What --accept-missing may name
GAPS = {
    "foyfront": "the report.json or spec/values.csv of the run of signoff/foyfront.toml",
    "mdac1_core": "the same of signoff/mdac1_core.toml",
    "crossed": "the same of signoff/crossed.toml",
    "commit": "the commit that a run was made on, or a match of its recorded inputs with that commit",
    "ramp": "a ramp_steps.csv of the transistor ramp at a corner",
    "model": "a file or figure of the model bench (steps, spectrum, SNDR against frequency, linearity, "
             "parameters, SNDR)",
    "loop": "a loop_gain.data of the core_loop bench at a corner",
    "power": "the supply power at tt",
    "layout": "doc/layout.png",
}
# How a command bench reaches its figures
COMMAND_SOURCES = {"model": "model", "sequencer": "logic, Icarus", "flow": "routed logic",
                   "coupling": "extracted netlist"}
SEQUENCER_POWER = re.compile(r"^power_mw\s*=\s*(\S+)\s*$", re.M)
TOLERANCE = {"error_mv": 2e-3, "pm_deg": 0.01, "lsb": 2e-3}


class DatasheetError(RuntimeError):
    pass


@dataclass
class Gaps:
    """Missing parts, each under a key of GAPS, with the corners where it is missing."""

    found: dict = field(default_factory=dict)

    def add(self, key, text, where=None):
        assert key in GAPS, key
        places = self.found.setdefault((key, text), [])
        if where:
            places.append(where)

    @property
    def items(self):
        return [(key, text + (f" ({', '.join(places)})" if places else "")) for (key, text), places in self.found.items()]

    def keys(self):
        return list(dict.fromkeys(key for key, _ in self.found))


def number(value):
    if value is None:
        return "missing"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def short(commit):
    return commit[:7] if commit else "unknown"


# runs

@dataclass
class Source:
    name: str
    config: object
    run: object = None
    provenance: object = None

    @property
    def commit(self):
        return self.provenance.commit if self.provenance else None

    def label(self):
        if self.provenance is None:
            return f"the run of `signoff/{self.name}.toml` (commit unknown)"
        return (f"the sign-off run of `signoff/{self.name}.toml` on commit {short(self.commit)} "
                "(checked out when the run wrote its report, which names no commit)")


def load_sources(runs, root, gaps):
    sources = {}
    for name in CONFIGS:
        source = Source(name, load_config(root / "signoff" / f"{name}.toml", root))
        try:
            source.run = read_run(runs / name, name)
        except ReportMissing as missing:
            gaps.add(name, str(missing))
        if source.run is not None:
            try:
                source.provenance = run_commit(source.run, root)
            except ReportMissing as missing:
                gaps.add("commit", f"{name}: {missing}")
            else:
                if source.provenance.differing:
                    gaps.add("commit", f"{name}: the run's inputs differ from commit {short(source.commit)} in "
                             + ", ".join(source.provenance.differing))
        sources[name] = source
    return sources


# specification tables

def bench_source(source, bench, values):
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    for value in values:
        cells = source.run.bench_folder(bench, value) / "cells.spice"
        if cells.is_file():
            extracted = re.findall(r"^\* (\w+), extracted", cells.read_text(), re.M)
            if extracted:
                return "transistors, extracted " + ", ".join(sorted(set(extracted)))
            return "transistors, schematic"
    return "transistors"


def cell_text(values):
    if not values:
        return "missing"
    return ", ".join(number(value.value) for value in values)


def row_label(row):
    conditions = ", ".join(f"{name} {value}" for name, value in row.at.items())
    label = f"`{row.name}`"
    if row.samples:
        label += f", {row.samples} seeds"
    if conditions:
        label += f", at {conditions}"
    return label


def row_status(source, pending, row, gaps):
    """Status word and the pending reason, if any."""
    if source.run is None:
        return "missing", None
    values = source.run.of(row.name)
    item = source.run.item("spec", row.name)
    reason = pending_reason(pending, source.name, "spec", row.name) or (item or {}).get("pending")
    if reason and (item is None or item["status"] != "pass"):
        return "pending", reason
    if item is not None:
        return ("met" if item["status"] == "pass" else "unmet"), None
    if row.stretch:
        if not values:
            return "not measured (stretch)", None
        if row.min is None and row.max is None:
            return "measured (stretch)", None
        return ("met" if all(row.holds(value.value) for value in values) else "unmet") + " (stretch)", None
    gaps.add(source.name, "the report judges no row", row.name)
    return "missing", None


def goal_groups(config):
    """Goals named NAME_CORNER, grouped by NAME, with the unit of the rows that they compare."""
    units = {row.name: row.unit for row in config.rows}
    groups = {}
    for goal in config.goals:
        stem, corner = goal.name, None
        for name in config.corners:
            if goal.name.endswith("_" + name):
                stem, corner = goal.name[: -len(name) - 1], name
                break
        referenced = re.findall(r"spec\.(\w+)", goal.value)
        unit = next((units[name] for name in referenced if units.get(name)), "")
        groups.setdefault(stem, {"unit": unit, "goals": []})["goals"].append((corner, goal))
    return groups


def spec_section(source, pending, gaps):
    config, run = source.config, source.run
    corners = config.corners
    lines = ["| row | from | limit | " + " | ".join(corners) + " | status |",
             "|---" * (len(corners) + 4) + "|"]
    reasons = []
    for row in config.rows:
        values = run.per_corner(row.name) if run else {}
        flat = [value for found in values.values() for value in found]
        cells = []
        for corner in corners:
            applies = not row.corners or corner in row.corners
            if row.samples and not row.corners:
                applies = corner == corners[0]
            cells.append(cell_text(values.get(corner)) if applies else "")
        status, reason = row_status(source, pending, row, gaps)
        if reason:
            reasons.append((f"`{row.name}`", reason))
        origin = bench_source(source, row.bench, flat) if run else "missing"
        lines.append(f"| {row_label(row)} | {origin} | {row.limit_text()} | " + " | ".join(cells) + f" | {status} |")
    for stem, group in goal_groups(config).items():
        cells = {corner: "" for corner in corners}
        statuses, limit = [], ""
        for corner, goal in group["goals"]:
            value = run.goal(goal.name) if run else None
            key = corner or corners[0]
            cells[key] = number(value)
            bound = ("at most", goal.max) if goal.max is not None else ("at least", goal.min)
            limit = f"{bound[0]} {bound[1]:g} {group['unit']}".strip()
            item = run.item("goals", goal.name) if run else None
            if item is None and run:
                item = run.item("goals", goal.name + "/max") or run.item("goals", goal.name + "/min")
            reason = pending_reason(pending, source.name, "goals", goal.name) or (item or {}).get("pending")
            if run is None:
                statuses.append("missing")
            elif reason and (item is None or item["status"] != "pass"):
                statuses.append("pending")
                if (f"`{stem}`", reason) not in reasons:
                    reasons.append((f"`{stem}`", reason))
            elif item is None:
                statuses.append("missing")
                gaps.add(source.name, "the report judges no goal", goal.name)
            else:
                statuses.append("met" if item["status"] == "pass" else "unmet")
        status = next((word for word in ("unmet", "missing", "pending") if word in statuses), "met")
        lines.append(f"| `{stem}` (goal) | model and transistors | {limit} | "
                     + " | ".join(cells[corner] for corner in corners) + f" | {status} |")
    return lines, reasons


def about_section(sources):
    lines = ["| row | what it measures |", "|---|---|"]
    seen = set()
    for source in sources.values():
        for row in source.config.rows:
            if row.about and row.name not in seen:
                seen.add(row.name)
                lines.append(f"| `{row.name}` | {row.about.replace('|', '/')} |")
    return lines


def checks_section(sources):
    lines = ["| run | commit | verdict | checks |", "|---|---|---|---|"]
    for name, source in sources.items():
        if source.run is None:
            lines.append(f"| `signoff/{name}.toml` | missing | missing | |")
            continue
        checks = ", ".join(f"{check} {entry['status']}" for check, entry in source.run.report["checks"].items()
                           if entry["status"] != "n/a")
        lines.append(f"| `signoff/{name}.toml` | {short(source.commit)} | {source.run.verdict} | {checks} |")
    return lines


# curves from the run folders

def first(values, corner):
    """The nominal value of a row at a corner: no mismatch sample."""
    found = [value for value in values.get(corner, []) if not value.sample]
    return found[0] if found else None


def model_folder(source, corner):
    """Run folder of the model bench at a corner, found through the row that its ramp figure fills."""
    run = source.run
    value = first(run.per_corner(f"model_error_{corner}"), corner) or first(run.per_corner("sndr"), corner)
    return run.bench_folder("model", value) if value else None


def read_or_gap(reader, folder, name, gaps, key, corner):
    if folder is None:
        gaps.add(key, f"no figure of the run points to a folder with {name}", corner)
        return None
    try:
        return reader(folder / name)
    except curves.CurveMissing:
        gaps.add(key, f"{name} is missing from {folder.parent}", corner)
        return None


def residue_data(source, gaps):
    run, corners = source.run, source.config.corners
    panels, agreement = [], []
    for corner in corners:
        transistors = model = None
        printed = model_printed = None
        if run is not None:
            value = first(run.per_corner("residue_error"), corner)
            printed = value.value if value else None
            folder = run.bench_folder("ramp", value) if value else None
            transistors = read_or_gap(curves.read_steps, folder, "ramp_steps.csv", gaps, "ramp", corner)
            if transistors is not None and not curves.close(curves.worst_error(transistors), printed,
                                                            TOLERANCE["error_mv"]):
                raise DatasheetError(f"{folder}: worst error {curves.worst_error(transistors):.4f} mV, "
                                     f"but the run printed {printed} mV")
            folder = model_folder(source, corner)
            model_value = first(run.per_corner(f"model_error_{corner}"), corner)
            model_printed = model_value.value if model_value else None
            model = read_or_gap(curves.read_steps, folder, "model_ramp_steps.csv", gaps, "model", corner)
            if model is not None and model_printed is not None and not curves.close(
                    curves.worst_error(model), model_printed, TOLERANCE["error_mv"]):
                raise DatasheetError(f"{folder}: the model's worst ramp error {curves.worst_error(model):.4f} mV "
                                     f"differs from its printed ramp_error_mv {model_printed}")
            if model is not None and model_printed is None:
                gaps.add("model", "the run printed no model ramp_error_mv", corner)
        panels.append((corner, transistors, model))
        agreement.append((corner, printed, model_printed))
    return panels, agreement


def model_data(source, gaps):
    """SNDR per corner, the worst corner's spectrum, linearity and parameters per corner."""
    run, corners = source.run, source.config.corners
    sndr = {corner: first(run.per_corner("sndr"), corner) for corner in corners} if run else {}
    sndr = {corner: value.value for corner, value in sndr.items() if value}
    for corner in corners:
        if run is not None and corner not in sndr:
            gaps.add("model", "the row sndr has no figure", corner)
    worst = min(sndr, key=sndr.get) if sndr else None
    spectrum = None
    if worst is not None:
        folder = model_folder(source, worst)
        spectrum = read_or_gap(curves.read_spectrum, folder, "model_spectrum.csv", gaps, "model", worst)
    linearity, params, sweeps = {}, {}, {}
    for corner in corners:
        folder = model_folder(source, corner) if run else None
        if run is None:
            continue
        table = read_or_gap(curves.read_linearity, folder, "model_linearity.csv", gaps, "model", corner)
        if table is not None:
            linearity[corner] = table
        sweep = read_or_gap(curves.read_sweep, folder, "model_sndr_frequency.csv", gaps, "model", corner)
        if sweep is not None:
            sweeps[corner] = sweep
        found = read_or_gap(curves.read_params, folder, "model_params.json", gaps, "model", corner)
        if found is not None:
            params[corner] = found
    return sndr, worst, spectrum, linearity, params, sweeps


def linearity_figure(source, corner, table, name):
    """Largest |INL| or |DNL| at a corner from the curve, and the figure that the model printed, if any."""
    if table is None:
        return None, None
    largest = curves.largest(table[name])
    folder = model_folder(source, corner)
    stated = curves.printed(folder, name)
    if stated is not None and not curves.close(abs(stated), largest, TOLERANCE["lsb"]):
        raise DatasheetError(f"{folder}: the model printed {name} = {stated}, but its curve reaches {largest:.4f}")
    return largest, stated


def loop_data(source, gaps):
    run = source.run
    found = []
    if run is None:
        return found
    values = run.per_corner("phase_margin_stage1_core")
    for corner in source.config.corners:
        value = first(values, corner)
        folder = run.bench_folder("core_loop", value) if value else None
        table = read_or_gap(curves.read_loop, folder, curves.LOOP_FILE, gaps, "loop", corner)
        if table is None:
            continue
        crossing = curves.crossover(table)
        if not curves.close(crossing[2], value.value, TOLERANCE["pm_deg"]):
            raise DatasheetError(f"{folder}: margin {crossing[2]:.3f} deg from the curve, "
                                 f"but the run printed {value.value}")
        found.append((corner, table, crossing))
    return found


def sequencer_power(source):
    """Sequencer power printed by the flow bench (power_mw = N), or None."""
    if source.run is None:
        return None
    readings = []
    for log in sorted((source.run.folder / "spec" / "flow").glob("*/*.log")):
        for text in SEQUENCER_POWER.findall(log.read_text(errors="replace")):
            try:
                readings.append(float(text))
            except ValueError as bad:
                raise DatasheetError(f"{log}: power_mw = {text} is not a number") from bad
    if any(not math.isfinite(reading) or reading < 0 for reading in readings):
        raise DatasheetError("the flow printed a power that is not a finite positive number")
    return max(readings) if readings else None


def walden(power_w, sndr_db, sample_rate_hz=SAMPLE_RATE_HZ):
    """Walden figure of merit in joules per conversion step, and the ENOB it uses."""
    if power_w <= 0 or sample_rate_hz <= 0:
        raise ValueError("power and sample rate must be positive")
    enob = (sndr_db - 1.76) / 6.02
    return power_w / (2 ** enob * sample_rate_hz), enob


def flatten(params, prefix=""):
    found = {}
    for key, value in params.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            found.update(flatten(value, name + "."))
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            found[name] = float(value)
    return found


# document

DESIGN = """\
foyfront is the front end of a 10-bit, 10 MS/s pipeline ADC in SKY130 at 1.8 V, made for an industrial \
motor-drive chip that digitises phase-current and vibration sensors. It samples a 1.2 Vpp differential \
input, resolves two 1.5-bit stages and hands the chip's 8-bit back end two redundant digits and a residue \
amplified by four. The back end samples the residue on 0.25 pF per side, which is the load in every testbench.

The stage-1 feedback capacitor is a compound network of two banks, A and B, each of two 22 um \
`cap_mim_m3_1` units per side, about 0.98 pF each at tt (the unit that the model's `comparators` bench \
measured at commit c6b1509), so a bank is about 1.96 pF a side and Cs1, four units, about 3.9 pF a side. \
A bank collects the settled stage-1 residue and then unfolds into stage 2 as \
its sampling network, one half on the stage-2 feedback node and one half on the DAC node (Simultaneous \
Capacitor Sharing and Scaling for Reduced Power in Pipeline ADCs, Section III). Stage 1 therefore drives no \
next-stage load, and stage 2 works on half-size capacitors. The banks alternate under `chA` and `chB`, and \
the idle bank is reset before it returns to stage 1.

Each stage has a fully differential folded-cascode OTA with switched-capacitor common-mode feedback, \
bottom-plate transmission-gate switches and two StrongARM comparators. A beta multiplier with start-up biases \
both stages, and a sequencer in SystemVerilog makes the phases from the clock, sixteen ticks a conversion."""

PORTS = """\
| port | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V and ground |
| `vinp`, `vinn` | input | 1.2 Vpp differential around 0.9 V; after an input of +-1.0 V differential, the next conversion misses the 0.9 mV residue limit at ff_hot |
| `refp`, `refn`, `vcm` | input | 1.20, 0.60 and 0.90 V from the chip |
| `clk` | input | 160 MHz, sixteen ticks a conversion |
| `rst_n` | input | asynchronous reset, active low, at least 200 ns; the first four conversions after `rst_n` rises are not valid, and the first of them misses the residue limit at ss_cold |
| `resp`, `resn` | output | residue times four, valid at the fall of `be_sample` |
| `be_sample` | output | back-end sampling phase |
| `d1_1 d1_0`, `d2_1 d2_0` | output | stage digits aligned with the residue, 00 = -1, 01 = 0, 11 = +1 |
| `coarse_2..0` | output | 2 D1 + D2 + 3, aligned with the residue |"""


def not_measured(foyfront, pending, params):
    """Plain list of what no figure here covers."""
    lines = []
    if pending_reason(pending, "foyfront", "spec", "booster_margin"):
        lines.append("The gain-booster loops have no signed-off margin (the row `booster_margin` is pending). "
                     "Their probes read 14 of the 16 loop conditions, but OTA2's differential booster loops in "
                     "its unity-feedback idle give no loop gain (the note on loops inside the cells).")
    lines.append("The back end is an ideal 8-bit quantiser in the ramp analysis and in the model, so its gain, "
                 "offset and noise are in no figure here.")
    jitter = sorted({name for found in params.values() for name in flatten(found) if "jitter" in name.lower()})
    if jitter:
        lines.append("Clock jitter is not simulated on transistors, where the clock has clean edges. The model "
                     "takes it from its parameters (" + ", ".join(f"`{name}`" for name in jitter) + ").")
    elif params:
        lines.append("Clock jitter is not simulated. The transistor benches drive a clock with clean edges, and "
                     "the model has no jitter parameter.")
    else:
        lines.append("Clock jitter is not simulated on transistors, where the clock has clean edges, and the "
                     "model's parameters are missing from the run.")
    lines.append("Noise is an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis and "
                 "its devices are silent in transient.")
    seeds = next((row.samples for row in foyfront.config.rows if row.samples), 0)
    if seeds:
        lines.append(f"Mismatch in CI is {seeds} fixed seeds of the ramp at tt. Longer seed runs (`make mc`) are "
                     "kept outside CI, and no yield is drawn from them.")
    else:
        lines.append("Mismatch is not simulated in CI.")
    lines.append("SNDR, SFDR, INL and DNL come from the model only. No sine or slow ramp was run on transistors.")
    lines.append("The model carries the recovery of OTA1 after full-scale steps and over-range conversions as "
                 "terms fitted on a stage bench of its own, and is held to the transistors on the `steps` "
                 "pattern, which no fit uses. Near half the sample rate the whole circuit was checked on a "
                 "segment of the sine only (`make sine`, outside CI).")
    lines.append("The sequencer's power is the flow's estimate at tt with a fixed switching activity on every "
                 "net, not a simulation of its waveforms.")
    return lines


def figure_caption(text, origin):
    return f"*{text} From the {origin}.*"


def provenance_text(sources):
    lines = []
    for name, source in sources.items():
        if source.provenance and source.provenance.differing:
            lines.append(f"The inputs of `signoff/{name}.toml` differ from commit {short(source.commit)} in "
                         + ", ".join(f"`{path}`" for path in source.provenance.differing)
                         + ", so the run does not match that commit as committed.")
    return lines


def layout_commit(root):
    result = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%h", "--", "doc/layout.png"],
                            capture_output=True, text=True, check=False)
    return result.stdout.strip() or "uncommitted"


def write(sources, pending, gaps, doc, scratch, root):
    """Text of the datasheet for the folder doc; the plots go into scratch."""
    foyfront, core = sources["foyfront"], sources["mdac1_core"]
    out = []
    commits = sorted({short(source.commit) for source in sources.values() if source.commit})
    out += ["# foyfront datasheet", "",
            f"Generated by `make datasheet` (`python/foyfront/datasheet.py`) from the sign-off runs in "
            f"`build/signoff/` of commit {', '.join(commits) or 'unknown'}. Edit the generator, not this file.",
            ""]
    out += [DESIGN, "", "## Ports", "", PORTS, ""]

    # runs
    out += ["## Sign-off runs", "",
            "Every figure below is read from these runs. A run records the hashes of its inputs but no commit, "
            "so each commit is the one that git had checked out when the run wrote its report, and the recorded "
            "hashes were compared with that commit's files.", ""]
    out += checks_section(sources) + [""]
    out += [line + "\n" for line in provenance_text(sources)]

    # specification
    out += ["## Specification", "",
            "A figure the run did not produce is printed as missing. Rows without a corner list hold at every "
            "corner. The column \"from\" says what was simulated. Transistor rows of `signoff/foyfront.toml` use "
            "the extracted stage-1 core where the bench holds it and schematics elsewhere.", ""]
    all_reasons = []
    for name, source in sources.items():
        lines, reasons = spec_section(source, pending, gaps)
        verdict = source.run.verdict if source.run else "missing"
        out += [f"### `signoff/{name}.toml` (verdict {verdict})", ""] + lines + [""]
        all_reasons += [(name, row, reason) for row, reason in reasons]
    if all_reasons:
        out += ["Pending rows and their reasons, from `signoff/pending`:", "",
                "| run | row | reason |", "|---|---|---|"]
        out += [f"| {name} | {row} | {reason} |" for name, row, reason in all_reasons] + [""]
    out += ["The rows measure the following.", ""] + about_section(sources) + [""]

    # residue
    if foyfront.run:
        panels, agreement = residue_data(foyfront, gaps)
    else:
        panels, agreement = [], [(corner, None, None) for corner in foyfront.config.corners]
    out += ["## Residue error", ""]
    path = scratch / PLOTS["residue"]
    drawn = {"transistors": [steps for _, steps, _ in panels if steps is not None],
             "model": [steps for _, _, steps in panels if steps is not None]}
    if drawn["transistors"] or drawn["model"]:
        limit = next(row.max for row in foyfront.config.rows if row.name == "residue_error")
        plots.residue(panels, limit, path)
        count = len((drawn["transistors"] or drawn["model"])[0]["step"])
        origin = "transistors with the extracted stage-1 core, and the model"
        if not drawn["model"]:
            origin = "transistors with the extracted stage-1 core; the model's steps are missing"
        elif not drawn["transistors"]:
            origin = "the model; the transistor steps are missing"
        out += [f"![residue error]({path.name})", "",
                figure_caption(f"Residue error at the back-end capacitor, referred to the input, at each step of "
                               f"the {count}-step ramp and at each corner.", origin), ""]
    else:
        out += ["The residue plot is missing: the run holds no ramp steps.", ""]
    out += ["| corner | transistors (mV) | model (mV) | difference (mV) |", "|---|---|---|---|"]
    for corner, printed, model_printed in agreement:
        difference = abs(model_printed - printed) if None not in (printed, model_printed) else None
        out.append(f"| {corner} | {number(printed)} | {number(model_printed)} | {number(difference)} |")
    bound = next((goal.max for goal in foyfront.config.goals if goal.name.startswith("model_agreement")), None)
    if bound is not None:
        out += ["", f"The specification holds the model within {bound:g} mV of the transistors at each corner "
                "(the goal `model_agreement`).", ""]
    else:
        out += [""]

    # spectrum and figure of merit
    sndr, worst, spectrum, linearity, params, sweeps = (model_data(foyfront, gaps) if foyfront.run
                                                         else ({}, None, None, {}, {}, {}))
    out += ["## Dynamic performance", ""]
    path = scratch / PLOTS["spectrum"]
    spur = None
    if spectrum is not None:
        spur = curves.sfdr(spectrum)
        plots.spectrum(spectrum, worst, sndr.get(worst), spur, path)
        out += [f"![model spectrum]({path.name})", "",
                figure_caption(f"Output spectrum of the model at {worst}, the corner of least SNDR, for a -1 dBFS "
                               "sine near 1 MHz over 4096 points with an ideal 8-bit back end. SNDR is the model's "
                               f"printed figure, and SFDR is read from the spectrum with {curves.CARRIER_GUARD} bins "
                               "each side of the carrier and the DC bin left out.", "model"), ""]
    else:
        out += ["The spectrum is missing: the run holds no model spectrum.", ""]
    out += ["| corner | SNDR (dB) |", "|---|---|"]
    out += [f"| {corner} | {number(sndr.get(corner))} |" for corner in foyfront.config.corners] + [""]

    out += ["### SNDR against input frequency", ""]
    path = scratch / PLOTS["sndr_frequency"]
    if sweeps:
        plots.sndr_frequency(sweeps, path)
        top = max(float(table["freq_hz"][-1]) for table in sweeps.values())
        out += ["The model converts the same -1 dBFS sine, with its noise and mismatch, at coherent bins up to "
                f"{top / 1e6:.3f} MHz, just under half the sample rate. Near that rate every conversion steps by "
                "almost the whole full scale, so the recovery of OTA1 and the settling of both stages set the "
                "curve.", "",
                f"![SNDR against input frequency]({path.name})", "",
                figure_caption("SNDR of the model against input frequency, one curve per corner, 4096 points "
                               "each.", "model"), ""]
        bins = sorted({float(value) for table in sweeps.values() for value in table["freq_hz"]})
        out += ["| corner | " + " | ".join(f"{value / 1e6:.3f} MHz" for value in bins) + " |",
                "|---" * (len(bins) + 1) + "|"]
        for corner, table in sweeps.items():
            found = dict(zip((float(value) for value in table["freq_hz"]), table["sndr_db"]))
            out.append(f"| {corner} | " + " | ".join(number(found.get(value)) for value in bins) + " |")
        out += [""]
    else:
        out += ["The SNDR sweep is missing: the run holds no model sweep.", ""]

    supply = first(foyfront.run.per_corner("supply_power"), "tt") if foyfront.run else None
    if foyfront.run is not None and supply is None:
        gaps.add("power", "the row supply_power has no figure", "tt")
    sequencer = sequencer_power(foyfront)
    out += ["### Figure of merit", "",
            "The Walden figure of merit of the front end is P / (2^ENOB fs), with ENOB = (SNDR - 1.76) / 6.02 "
            "from the model's SNDR at its worst corner and fs = 10 MS/s. P is the supply power of the front end "
            "at tt from the `power` bench (transistors, extracted stage-1 core), plus the sequencer's power from "
            "the flow's report where the flow prints one. The back end is not counted, because it is not part "
            "of foyfront.", "",
            "| quantity | value |", "|---|---|",
            f"| SNDR, worst corner | {f'{number(sndr[worst])} dB ({worst})' if worst else 'missing'} |",
            f"| front-end supply power at tt | {f'{number(supply.value)} mW' if supply else 'missing'} |",
            f"| sequencer power, flow report | {number(sequencer) + ' mW' if sequencer is not None else 'not reported by the flow, not included'} |"]
    if worst is not None and supply is not None:
        power_mw = supply.value + (sequencer or 0.0)
        fom, enob = walden(power_mw * 1e-3, sndr[worst])
        out += [f"| ENOB | {enob:.2f} bits |", f"| P used | {number(power_mw)} mW |",
                f"| FoM | {fom * 1e15:.1f} fJ per conversion step |"]
    else:
        out += ["| FoM | missing |"]
    out += [""]

    # linearity
    out += ["## Linearity", ""]
    path = scratch / PLOTS["linearity"]
    out += ["| corner | max abs INL (LSB) | max abs DNL (LSB) |", "|---|---|---|"]
    stated = False
    for corner in foyfront.config.corners:
        figures = [linearity_figure(foyfront, corner, linearity.get(corner), name) for name in ("inl_lsb", "dnl_lsb")]
        stated |= any(printed is not None for _, printed in figures)
        out.append(f"| {corner} | {number(figures[0][0])} | {number(figures[1][0])} |")
    if stated:
        out += ["", "The figures are read from the model's curves and agree with the `inl_lsb` and `dnl_lsb` "
                "that it printed.", ""]
    else:
        out += ["", "The figures are read from the model's curves, because it printed no `inl_lsb` or `dnl_lsb`.", ""]
    if linearity:
        corner = max(linearity, key=lambda name: curves.largest(linearity[name]["inl_lsb"]))
        plots.linearity(corner, linearity[corner], path)
        out += [f"![model linearity]({path.name})", "",
                figure_caption(f"Integral and differential nonlinearity of the 10-bit output over a slow ramp at "
                               f"{corner}, the corner of largest INL, in LSB of the 10-bit code.", "model"), ""]
    else:
        out += ["The linearity plot is missing: the run holds no model linearity.", ""]

    # stage-1 loop
    loop = loop_data(core, gaps) if core.run else []
    out += ["## Stage-1 loop", ""]
    path = scratch / PLOTS["loop"]
    if loop:
        plots.loop(loop, path)
        out += ["The stage-1 amplify-phase loop of the core alone is broken between the OTA output and the "
                "network by Tian's method (`core_loop`), with bank A across OTA1 and the stage-2 comparators "
                "as its load.", "",
                f"![stage-1 loop gain]({path.name})", "",
                figure_caption("Loop gain and phase of stage 1 at each corner, with the crossover marked and "
                               "the margin in the legend.", "extracted stage-1 core"), ""]
    else:
        out += ["The loop plot is missing: the run holds no loop curves.", ""]

    # layout
    out += ["## Layout", ""]
    layout = root / "doc" / "layout.png"
    if layout.is_file():
        out += [f"![stage-1 core layout]({os.path.relpath(layout, doc)})", "",
                f"*The drawn stage-1 core, from `make plot` of the GDS drawn by `layout/mdac1_core.py`; picture "
                f"committed at {layout_commit(root)}. DRC and LVS of the layout are the checks of the run of "
                f"`signoff/mdac1_core.toml`.*", ""]
    else:
        gaps.add("layout", "doc/layout.png is missing")
        out += ["The layout picture is missing.", ""]

    # model parameters
    if params:
        out += ["## Model parameters", "",
                "The model takes its parameters from block benches at each corner; the model document gives "
                "them (Real-number model, Parameters) with the residue-error budget that they make.", ""]

    # not measured
    out += ["## Not measured", ""]
    out += [f"- {line}" for line in not_measured(foyfront, pending, params)]
    out += [f"- Not built yet (`{key}` in `signoff/pending`): {reason}." for key, reason in pending.items()
            if ":" not in key]
    out += [f"- Missing from the runs ({key}): {text}." for key, text in gaps.items]
    out += [""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="datasheet from the sign-off runs",
        epilog="Keys for --accept-missing: " + "; ".join(f"{key}: {text}" for key, text in GAPS.items()))
    parser.add_argument("--runs", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--out", default="doc/datasheet.md", help="the datasheet; its plots go beside it")
    parser.add_argument("--accept-missing", default="", metavar="KEY,...",
                        help="write the datasheet although these parts are missing, and list them in it")
    args = parser.parse_args(argv)
    accepted = [key for key in args.accept_missing.split(",") if key]
    if unknown := [key for key in accepted if key not in GAPS]:
        print(f"datasheet: no part is called {', '.join(unknown)}; the parts are {', '.join(GAPS)}", file=sys.stderr)
        return 2

    root, out = Path(args.root), Path(args.out)
    gaps = Gaps()
    with tempfile.TemporaryDirectory() as scratch:
        try:
            pending = read_pending(root / "signoff" / "pending")
            sources = load_sources(Path(args.runs), root, gaps)
            text = write(sources, pending, gaps, out.parent, Path(scratch), root)
        except (ReportError, curves.CurveError, DatasheetError, OSError) as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1

        for key, what in gaps.items:
            print(f"datasheet: missing ({key}): {what}", file=sys.stderr)
        unaccepted = [key for key in gaps.keys() if key not in accepted]
        unused = [key for key in accepted if key not in gaps.keys()]
        if unused:
            print(f"datasheet: nothing is missing under {', '.join(unused)}; leave it out of --accept-missing",
                  file=sys.stderr)
        if unaccepted:
            print(f"datasheet: not written; --accept-missing {','.join(gaps.keys())} writes it with these parts "
                  "listed as missing", file=sys.stderr)
        if unaccepted or unused:
            return 1

        # Plots that this run could not draw are removed, so that none is left from an older run.
        out.parent.mkdir(parents=True, exist_ok=True)
        for name in PLOTS.values():
            made = Path(scratch) / name
            if made.is_file():
                shutil.move(made, out.parent / name)
            else:
                (out.parent / name).unlink(missing_ok=True)
        out.write_text(text)
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
