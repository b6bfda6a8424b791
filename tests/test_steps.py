import json
from pathlib import Path

import pytest

from foyfront.rawfile import RawFileError, read_raw
from foyfront.steps import PATTERN, StepsError, analyse, include_text, main
from synthetic import ramp_vectors, write_raw

CASES = Path(__file__).parent / "cases" / "steps"


def case(name):
    return json.loads((CASES / name).read_text())


def errors(entry):
    return {int(index): value for index, value in entry.get("errors_mv", {}).items()}


def raw_file(tmp_path, levels=PATTERN, errors_mv=None):
    path = tmp_path / "steps.raw"
    write_raw(path, ramp_vectors(levels=list(levels), errors_mv=errors_mv))
    return path


def run(tmp_path, **options):
    return analyse(read_raw(raw_file(tmp_path, **options)))


def test_ideal_front_end(tmp_path):
    steps, result = run(tmp_path)
    assert result["steps"] == len(PATTERN) == 22
    assert result["step_error_mv"] < 1e-6
    assert result["step_code_errors"] == 0
    assert result["step_bank_repeats"] == 0
    assert result["step_coarse_errors"] == 0


def test_known_error_is_input_referred(tmp_path):
    # 0.4 mV at the input is 1.6 mV at the residue; a lost factor of 4 or 2 shows
    entry = case("known.json")
    steps, result = run(tmp_path, errors_mv=errors(entry))
    assert result["step_error_mv"] == pytest.approx(entry["step_error_mv"], abs=1e-6)
    assert result["step_worst_index"] == entry["worst"]
    assert steps[entry["worst"]].error_mv == pytest.approx(0.4, abs=1e-6)
    assert result["step_worst_vin_mv"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("entry", case("orders.json"))
def test_worst_in_both_orders(tmp_path, entry):
    _, result = run(tmp_path, errors_mv=errors(entry))
    assert result["step_error_mv"] == pytest.approx(entry["step_error_mv"], abs=1e-6)
    assert result["step_worst_index"] == entry["worst"]


def test_over_range_conversions_are_left_out(tmp_path):
    entry = case("over_range.json")
    steps, result = run(tmp_path, errors_mv=errors(entry))
    assert result["step_error_mv"] == pytest.approx(entry["step_error_mv"], abs=1e-6)
    assert result["step_worst_index"] == entry["worst"]
    assert result["step_code_errors"] == entry["code_errors"]
    # the over-range conversions are still read and kept in the table
    assert steps[7].error_mv == pytest.approx(-48.0, abs=1e-6)


def test_code_errors_count_in_range_conversions_only(tmp_path):
    entry = case("code_errors.json")
    _, result = run(tmp_path, errors_mv=errors(entry))
    assert result["step_error_mv"] == pytest.approx(entry["step_error_mv"], abs=1e-6)
    assert result["step_code_errors"] == entry["code_errors"]


def test_input_off_the_pattern_fails(tmp_path):
    levels = list(PATTERN)
    for index, value in case("wrong_input.json")["change"].items():
        levels[int(index)] = value
    with pytest.raises(StepsError):
        run(tmp_path, levels=levels)


def test_fewer_conversions_than_the_pattern_fail(tmp_path):
    keep = case("short.json")["keep"]
    with pytest.raises(StepsError):
        run(tmp_path, levels=PATTERN[:keep])


@pytest.mark.parametrize("name", ["garbled_raw.txt", "truncated_raw.txt"])
def test_broken_raw_files_fail(name):
    with pytest.raises(RawFileError):
        read_raw(CASES / name)


def test_cut_run_fails(tmp_path):
    path = raw_file(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_command_exits_non_zero_on_a_missing_or_broken_raw(tmp_path, capsys):
    assert main([str(tmp_path / "none.raw")]) == 1
    assert main([str(CASES / "garbled_raw.txt")]) == 1


def test_command_prints_the_figures(tmp_path, capsys):
    path = raw_file(tmp_path, errors_mv={5: -0.25})
    assert main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_error_mv"]) == pytest.approx(0.25, abs=1e-5)
    assert printed["step_code_errors"] == "0"
    table = (tmp_path / "steps.csv").read_text().splitlines()
    assert len(table) == len(PATTERN) + 1


def test_committed_include_is_current():
    committed = Path(__file__).parents[1] / "benches" / "steps_pattern.inc"
    assert committed.read_text() == include_text()


def test_include_follows_the_pattern():
    # each change leaves the old value and reaches the new one in 0.5 ns
    text = include_text((0.5, -0.3))
    assert "+ {tzero + 4*tconv + 9*tick} 1.1500" in text
    assert "+ {tzero + 4*tconv + 9*tick + 0.5n} 0.7500" in text
    assert "+ {tzero + 4*tconv + 9*tick + 0.5n} 1.0500" in text
    assert ".param nsteps=2" in text
