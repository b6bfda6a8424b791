"""Synthetic sign-off runs for the datasheet tests.

The model bench is not in the project yet, so its files here are small
synthetic ones in the formats that it will write (tests/cases/datasheet)."""

import csv
import hashlib
import json
import shutil
import subprocess
from pathlib import Path

import numpy as np

from foyfront.curves import crossover, read_loop
from foyfront.report import load_config

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet"
MODEL_FILES = ("model_ramp_steps.csv", "model_spectrum.csv", "model_linearity.csv", "model_params.json",
               "model_sndr_frequency.csv")
PENDING_ROWS = {"booster_margin", "logic_bench", "flow_violations", "flow_setup_slack", "flow_hold_slack"}
SNDR_DB = {"tt": 61.96, "ss_cold": 60.5, "ss_hot": 58.2, "ff_cold": 61.0, "ff_hot": 60.0}
SUPPLY_MW = 2.1


def folder_name(where):
    return where.replace(" ", "_").replace("=", "_")


def places(config, row):
    corners = row.corners or config.corners
    if row.samples:
        return [f"{corners[0]} sample {seed}" for seed in range(1, row.samples + 1)]
    suffix = "".join(f" {name}={value}" for name, value in row.at.items())
    return [corner + suffix for corner in corners]


def middle(row):
    if row.min is not None and row.max is not None:
        return (row.min + row.max) / 2
    if row.max is not None:
        return 0.5 * row.max
    if row.min is not None:
        return row.min + 20
    return 0.4


def write_steps(path, worst_mv, steps=8):
    errors = np.linspace(-worst_mv, 0.5 * worst_mv, steps)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["step", "vin_mv", "d1", "d2", "coarse", "bank", "residue_mv",
                         "ideal_mv", "error_mv", "code", "ideal_code"])
        for index, error in enumerate(errors):
            vin = -525 + 150 * index
            writer.writerow([index, f"{vin:.3f}", 0, 0, 3, "AB"[index % 2], f"{4 * error:.3f}", "0.000",
                             f"{error:.4f}", 512, 512])


def write_loop(path, pole_hz):
    """Two-pole loop: 60 dB, poles at 10 kHz and pole_hz."""
    frequency = np.logspace(5, np.log10(3e9), 91)
    gain = 1e3 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / pole_hz))
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" frequency      gain_db        gain_deg      "]
    lines += [f" {f:.10e} {20 * np.log10(abs(g)):.10e} {np.degrees(np.angle(g)):.10e} "
              for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")


def build(base, model=True, loops=True, ramps=True, flow_power=None, model_log="inl_lsb = 0.6\ndnl_lsb = -0.3\n"):
    """build/signoff with foyfront, mdac1_core and crossed runs of known figures."""
    base = Path(base)
    for name in ("foyfront", "mdac1_core", "crossed"):
        config = load_config(ROOT / "signoff" / f"{name}.toml", ROOT)
        run = base / name
        (run / "spec").mkdir(parents=True, exist_ok=True)
        values, items, goals = [], [], {}
        transistor, printed_model = {}, {}
        for row in config.rows:
            if row.name in PENDING_ROWS or (row.bench == "model" and not model):
                continue
            for where in places(config, row):
                corner = where.split()[0]
                value = middle(row)
                if row.name.startswith("sndr"):
                    value = SNDR_DB[corner]
                if row.name == "supply_power":
                    value = SUPPLY_MW
                if row.name == "residue_error" or row.name.startswith("transistor_error"):
                    value = {"tt": 0.468, "ss_cold": 0.353, "ss_hot": 0.59, "ff_cold": 0.388, "ff_hot": 0.372}[corner]
                    transistor[corner] = value
                if row.name.startswith("model_error"):
                    value = 0.4
                    printed_model[corner] = value
                if row.name == "phase_margin_stage1_core":
                    loop = run / "spec" / "core_loop" / folder_name(where) / "loop_gain.data"
                    write_loop(loop, 2e7 + 1e7 * len(values))
                    value = round(crossover(read_loop(loop))[2], 4)
                    if not loops:
                        loop.unlink()
                values.append([row.name, where, value, row.unit, "configured"])
        for row in config.rows:
            if row.stretch:
                continue
            if row.name in PENDING_ROWS or (row.bench == "model" and not model):
                items.append({"name": row.name, "status": "error", "text": "no bench", "pending": "not built yet"})
            else:
                items.append({"name": row.name, "status": "pass", "text": "synthetic"})
        goal_items = []
        for goal in config.goals:
            corner = next(corner for corner in config.corners if goal.name.endswith("_" + corner))
            if model:
                goals[goal.name] = {"value": abs(printed_model[corner] - transistor[corner]), "recorded": True}
                goal_items.append({"name": goal.name, "status": "pass", "text": "synthetic"})
            else:
                goal_items.append({"name": goal.name, "status": "error", "text": "no figure",
                                   "pending": "the model is not built yet"})
        checks = {"spec": {"status": "pass", "items": items, "figures": {}, "notes": []},
                  "goals": {"status": "pass" if model else "open", "items": goal_items, "figures": goals, "notes": []}}
        report = {"version": "test", "name": name, "verdict": "PASS" if model else "OPEN", "figures": {},
                  "checks": checks, "inputs": {"signoff/pending": committed_hash("signoff/pending")}}
        (run / "report.json").write_text(json.dumps(report, indent=1))
        with open(run / "spec" / "values.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["row", "where", "value", "unit", "netlist"])
            writer.writerows(values)

        if name != "foyfront":
            continue
        for corner in config.corners:
            if ramps:
                write_steps(run / "spec" / "ramp" / corner / "ramp_steps.csv", transistor[corner])
            if model:
                folder = run / "spec" / "model" / corner
                folder.mkdir(parents=True, exist_ok=True)
                for file in MODEL_FILES:
                    shutil.copy(CASES / file, folder / file)
                (folder / "command.log").write_text(model_log)
        if flow_power is not None:
            folder = run / "spec" / "flow" / "tt"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "command.log").write_text(f"violations = 0\npower_mw = {flow_power}\n")
    return base


def committed_hash(path):
    content = subprocess.run(["git", "-C", str(ROOT), "show", f"HEAD:{path}"], capture_output=True, check=True).stdout
    return hashlib.sha256(content).hexdigest()
