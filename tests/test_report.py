import json
import shutil
from pathlib import Path

import pytest

from foyfront.report import (ReportError, ReportMissing, load_config, parse_where, pending_reason,
                             read_json, read_pending, read_run, read_values)

CASES = Path(__file__).parent / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parent.parent


def run_folder(tmp_path, report="report.json", values="values.csv"):
    folder = tmp_path / "foyfront"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / report, folder / "report.json")
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    return folder


def test_values_per_corner(tmp_path):
    run = read_run(run_folder(tmp_path))
    assert run.verdict == "OPEN"
    errors = run.per_corner("residue_error")
    assert {corner: [v.value for v in found] for corner, found in errors.items()} == {"tt": [0.468], "ss_cold": [0.353]}
    noise = run.per_corner("noise")
    assert noise["ss_cold"][0].value == pytest.approx(181.3)
    assert noise["ss_cold"][0].conditions == {"temp": "125"}
    seeds = run.per_corner("residue_error_mismatch")["tt"]
    assert [v.sample for v in seeds] == [1, 2]
    assert [v.value for v in seeds] == [0.675, 0.493]


def test_run_folders_are_named_as_signoff_names_them(tmp_path):
    run = read_run(run_folder(tmp_path))
    assert run.per_corner("noise")["tt"][0].folder == "tt_temp_125"
    assert run.per_corner("residue_error_mismatch")["tt"][1].folder == "tt_sample_2"
    assert run.bench_folder("ramp", run.per_corner("residue_error")["tt"][0]) == run.folder / "spec" / "ramp" / "tt"


def test_items_and_goals(tmp_path):
    run = read_run(run_folder(tmp_path))
    assert run.item("spec", "booster_margin")["pending"].startswith("the booster loops")
    assert run.item("spec", "noise") is None
    assert run.goal("model_agreement_tt") == pytest.approx(0.05)
    assert run.goal("model_agreement_ss_hot") is None


@pytest.mark.parametrize("where, expected", [
    ("tt", ("tt", {}, 0)),
    ("ss_hot temp=125", ("ss_hot", {"temp": "125"}, 0)),
    ("tt sample 3", ("tt", {}, 3)),
    ("tt nsteps=64.0 sample 12", ("tt", {"nsteps": "64.0"}, 12)),
])
def test_places(where, expected):
    assert parse_where(where) == expected


@pytest.mark.parametrize("where", ["", "temp=125", "tt sample", "tt sample x"])
def test_bad_places(where):
    with pytest.raises(ReportError):
        parse_where(where)


@pytest.mark.parametrize("case", ["values_header.csv", "values_text.csv", "values_nan.csv", "values_short.csv"])
def test_garbled_values_fail(case):
    with pytest.raises(ReportError) as caught:
        read_values(CASES / "garbled" / case)
    assert not isinstance(caught.value, ReportMissing)


@pytest.mark.parametrize("case", ["report_cut.json", "report_verdict.json", "report_items.json"])
def test_garbled_report_fails(case):
    with pytest.raises(ReportError) as caught:
        read_json(CASES / "garbled" / case)
    assert not isinstance(caught.value, ReportMissing)


def test_missing_report_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(ReportMissing):
        read_run(folder)


def test_missing_values_fail(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(ReportMissing):
        read_run(folder)


def test_report_of_another_run_fails(tmp_path):
    folder = run_folder(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    report["name"] = "crossed"
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(ReportError):
        read_run(folder)


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nmodel   not built yet\n"
                    "foyfront:spec:booster_margin   loops inside the cells\n"
                    "foyfront:goals:model_agreement_*   the model is not built yet\n")
    pending = read_pending(path)
    assert pending["model"] == "not built yet"
    assert pending_reason(pending, "foyfront", "spec", "booster_margin") == "loops inside the cells"
    assert pending_reason(pending, "foyfront", "goals", "model_agreement_ss_hot") == "the model is not built yet"
    assert pending_reason(pending, "foyfront", "spec", "noise") is None
    assert pending_reason(pending, "crossed", "spec", "booster_margin") is None


def test_limits_of_the_project():
    config = load_config(ROOT / "signoff" / "foyfront.toml", ROOT)
    assert config.corners == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    rows = {row.name: row for row in config.rows}
    assert rows["residue_error"].limit_text() == "at most 0.9 mV"
    assert rows["first_common_mode"].limit_text() == "0.85 to 0.95 V"
    assert rows["sndr_stretch"].limit_text() == "at least 58 dB (stretch)"
    assert rows["noise"].at == {"temp": 125}
    assert rows["residue_error_mismatch"].samples == 3
    assert {goal.name for goal in config.goals} >= {"model_agreement_tt", "model_agreement_ff_hot"}
