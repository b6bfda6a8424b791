"""Reader of a sign-off run: report.json, spec/values.csv, the limits and the pending list."""

import csv
import hashlib
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

VERDICTS = {"PASS", "OPEN", "FAIL", "PARTIAL", "ERROR"}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ReportError(ValueError):
    """A report that is there but can't be read."""


class ReportMissing(ReportError):
    """A report or file that the run did not leave."""


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    corner: str = ""
    conditions: dict = field(default_factory=dict)
    sample: int = 0

    @property
    def folder(self):
        """Name of the run folder under spec/BENCH, as signoff names it."""
        return re.sub(r"[^\w.+-]", "_", self.where)


def parse_where(where):
    """Corner, changed conditions and sample of a place such as 'tt temp=125 sample 2'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise ReportError(f"no corner in {where!r}")
    corner, conditions, sample = words[0], {}, 0
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif "=" in word and not sample:
            name, _, value = word.partition("=")
            conditions[name] = value
        else:
            raise ReportError(f"can't read {where!r}")
    return corner, conditions, sample


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ReportMissing(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise ReportError(f"{path}: header {header} is not {VALUE_COLUMNS}")
        values = []
        for number, line in enumerate(reader, start=2):
            if len(line) != len(VALUE_COLUMNS):
                raise ReportError(f"{path} line {number}: {len(line)} columns")
            row, where, text, unit, netlist = line
            try:
                value = float(text)
            except ValueError as bad:
                raise ReportError(f"{path} line {number}: {text!r} is not a number") from bad
            if not math.isfinite(value) or not row:
                raise ReportError(f"{path} line {number}: {line}")
            corner, conditions, sample = parse_where(where)
            values.append(Value(row, where, value, unit, netlist, corner, conditions, sample))
    return values


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise ReportMissing(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as bad:
        raise ReportError(f"{path}: not JSON ({bad})") from bad
    if not isinstance(report, dict):
        raise ReportError(f"{path}: not a report")
    if report.get("verdict") not in VERDICTS:
        raise ReportError(f"{path}: verdict {report.get('verdict')!r}")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise ReportError(f"{path}: no checks")
    for name, check in checks.items():
        if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items"), list):
            raise ReportError(f"{path}: check {name} has no status or items")
        for item in check["items"]:
            if not isinstance(item, dict) or not {"name", "status"} <= item.keys():
                raise ReportError(f"{path}: an item of {name} has no name or status")
    if not isinstance(report.get("figures"), dict) or not isinstance(report.get("inputs", {}), dict):
        raise ReportError(f"{path}: figures or inputs are not tables")
    return report


@dataclass
class Run:
    name: str
    folder: Path
    report: dict
    values: list

    @property
    def verdict(self):
        return self.report["verdict"]

    def item(self, check, name):
        for item in self.report["checks"].get(check, {}).get("items", []):
            if item["name"] == name:
                return item
        return None

    def rows(self):
        return list(dict.fromkeys(value.row for value in self.values))

    def of(self, row):
        return [value for value in self.values if value.row == row]

    def per_corner(self, row):
        """{corner: [values]} of a row, in the order of the run."""
        found = {}
        for value in self.of(row):
            found.setdefault(value.corner, []).append(value)
        return found

    def bench_folder(self, bench, value):
        return self.folder / "spec" / bench / value.folder

    def goal(self, name):
        figure = self.report["checks"].get("goals", {}).get("figures", {}).get(name)
        if figure is None:
            return None
        number = figure.get("value") if isinstance(figure, dict) else None
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ReportError(f"{self.name}: goal {name} is {figure!r}")
        return float(number)


def read_run(folder, name=None):
    """The report and values of one sign-off run folder (build/signoff/NAME)."""
    folder = Path(folder)
    name = name or folder.name
    if not folder.is_dir():
        raise ReportMissing(f"{folder} is missing")
    report = read_json(folder / "report.json")
    if report.get("name") != name:
        raise ReportError(f"{folder}/report.json is the report of {report.get('name')!r}, not {name}")
    return Run(name, folder, report, read_values(folder / "spec" / "values.csv"))


# limits and configuration

@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    samples: int = 0
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            text = f"{self.min:g} to {self.max:g}{unit}"
        elif self.min is not None:
            text = f"at least {self.min:g}{unit}"
        elif self.max is not None:
            text = f"at most {self.max:g}{unit}"
        else:
            text = "none"
        return text + " (stretch)" * self.stretch

    def holds(self, value):
        return ((self.min is None or value >= self.min)
                and (self.max is None or value <= self.max))


@dataclass
class Goal:
    name: str
    value: str = ""
    min: float = None
    max: float = None


@dataclass
class Config:
    name: str
    corners: list
    rows: list
    goals: list
    benches: dict


def load_config(path, root=None):
    """A configuration with its included limits, as lists of corners, rows and goals."""
    path = Path(path)
    root = Path(root) if root else path.parent.parent
    tables = []

    def load(file):
        if not file.is_file():
            raise ReportMissing(f"{file} is missing")
        try:
            table = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as bad:
            raise ReportError(f"{file}: {bad}") from bad
        tables.append(table)
        includes = table.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(root / include)

    load(path)
    corners, rows, goals, benches = [], [], [], {}
    for table in tables:
        for kind, key in (("corner", "name"), ("spec", "name"), ("goal", "figure"), ("bench", "name")):
            if any(key not in entry for entry in table.get(kind, [])):
                raise ReportError(f"{path}: a [[{kind}]] has no {key}")
        corners += [entry["name"] for entry in table.get("corner", [])]
        for entry in table.get("spec", []):
            rows.append(Row(name=entry["name"], figure=entry.get("figure", ""), unit=entry.get("unit", ""),
                            about=entry.get("about", ""), min=entry.get("min"), max=entry.get("max"),
                            stretch=entry.get("stretch", False), corners=entry.get("corners", []),
                            samples=entry.get("samples", 0), at=entry.get("at", {})))
        for entry in table.get("goal", []):
            goals.append(Goal(entry["figure"], entry.get("value", ""), entry.get("min"), entry.get("max")))
        benches.update({entry["name"]: entry for entry in table.get("bench", [])})
    return Config(path.stem, corners, rows, goals, benches)


# pending list

def read_pending(path):
    """{key: reason} of the pending list, in its order."""
    path = Path(path)
    if not path.is_file():
        raise ReportMissing(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        found[key] = reason.strip()
    return found


def pending_reason(pending, config, check, item):
    """Reason of the pending row that covers CONFIG:CHECK:ITEM, or None."""
    for key, reason in pending.items():
        parts = key.split(":", 2)
        if len(parts) < 2:
            continue
        name, row_check, row_item = (parts + ["*"])[:3]
        if (_matches(name, config) and row_check == check and _matches(row_item or "*", item)):
            return reason
    return None


def _matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


# provenance

@dataclass
class Provenance:
    commit: str
    how: str
    differing: list = field(default_factory=list)
    unchecked: list = field(default_factory=list)


def _git(root, *words, binary=False):
    result = subprocess.run(["git", "-C", str(root), *words], capture_output=True, check=False)
    if result.returncode != 0:
        raise ReportMissing(f"git {' '.join(words)}: {result.stderr.decode(errors='replace').strip()}")
    return result.stdout if binary else result.stdout.decode()


def run_commit(run, root="."):
    """Commit that a run was made on.

    The report records no commit, only the hashes of its inputs, so the commit
    is the one that git had checked out when report.json was written (the newest
    commit of HEAD's history that is older than the report). The recorded input
    hashes are then compared with that commit's files."""
    written = (run.folder / "report.json").stat().st_mtime
    commit = None
    for line in _git(root, "log", "--format=%H %ct", "HEAD").splitlines():
        name, stamp = line.split()
        if int(stamp) <= written:
            commit = name
            break
    if commit is None:
        raise ReportMissing(f"no commit of HEAD is older than {run.folder}/report.json")
    tracked = set(_git(root, "ls-tree", "-r", "--name-only", commit).splitlines())
    differing, unchecked = [], []
    for path, digest in sorted(run.report.get("inputs", {}).items()):
        if path not in tracked:
            unchecked.append(path)
            continue
        content = _git(root, "show", f"{commit}:{path}", binary=True)
        if hashlib.sha256(content).hexdigest() != digest:
            differing.append(path)
    return Provenance(commit, "git at the time the run was made; the run records no commit", differing, unchecked)
