from pathlib import Path

import numpy as np
import pytest

from foyfront.curves import (LOOP_COLUMNS, LOOP_FILE, CurveError, CurveMissing, crossover, read_linearity,
                             read_loop, read_params, read_spectrum, read_steps, sfdr, worst_error)
from datasheet_runs import write_loop

CASES = Path(__file__).parent / "cases" / "datasheet"
DECK = Path(__file__).resolve().parent.parent / "benches" / "core_loop.sp"


def test_loop_of_a_real_run_gives_the_printed_margin():
    # core_loop at tt, commit 6698cd0, printed fu = 3.1953e+07 and pm_deg = 81.0399
    unity, phase, margin = crossover(read_loop(CASES / "loop_gain_tt.data"))
    assert unity == pytest.approx(3.1953e7, rel=1e-4)
    assert margin == pytest.approx(81.0399, abs=1e-4)
    assert phase == pytest.approx(margin - 180)


def test_core_loop_writes_what_the_reader_takes():
    lines = [line.split() for line in DECK.read_text().splitlines() if line.startswith("wrdata")]
    assert lines == [["wrdata", LOOP_FILE, *LOOP_COLUMNS[1:]]]
    assert "set wr_singlescale" in DECK.read_text() and "set wr_vecnames" in DECK.read_text()


@pytest.mark.parametrize("pole_hz", [2e7, 1e8])
def test_two_pole_loop(tmp_path, pole_hz):
    # 60 dB with poles at 10 kHz and pole_hz: unity where |T| = 1, margin 180 minus both pole angles
    write_loop(tmp_path / "loop_gain.data", pole_hz)
    unity, _, margin = crossover(read_loop(tmp_path / "loop_gain.data"))
    frequency = np.logspace(5, 10, 200001)
    magnitude = 1e3 / np.sqrt((1 + (frequency / 1e4) ** 2) * (1 + (frequency / pole_hz) ** 2))
    expected = frequency[np.argmin(np.abs(magnitude - 1))]
    assert unity == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(expected / 1e4) + np.arctan(expected / pole_hz)), abs=0.3)


def test_loop_that_never_crosses_fails(tmp_path):
    lines = [" frequency gain_db gain_deg"] + [f" {f:e} {g} -90" for f, g in ((1e5, 20), (1e6, 10), (1e7, 5))]
    (tmp_path / "loop_gain.data").write_text("\n".join(lines) + "\n")
    with pytest.raises(CurveError):
        crossover(read_loop(tmp_path / "loop_gain.data"))


def test_sfdr_to_the_largest_spur():
    spur = sfdr(read_spectrum(CASES / "model_spectrum.csv"))
    # carrier -1 dBFS at bin 3; the -60 at bin 5 is its leakage and the -20 at DC is no spur
    assert spur["carrier_bin"] == 3
    assert spur["spur_bin"] == 9
    assert spur["sfdr_db"] == pytest.approx(69.0)


@pytest.mark.parametrize("levels, bin_, expected", [((-70.0, -65.0), 12, 64.0), ((-65.0, -70.0), 9, 64.0)])
def test_sfdr_in_both_orders(levels, bin_, expected):
    table = read_spectrum(CASES / "model_spectrum.csv")
    table["power_dbfs"][9], table["power_dbfs"][12] = levels
    spur = sfdr(table)
    assert spur["spur_bin"] == bin_
    assert spur["sfdr_db"] == pytest.approx(expected)


def test_model_files():
    steps = read_steps(CASES / "model_ramp_steps.csv")
    assert worst_error(steps) == pytest.approx(0.4)
    assert steps["bank"][:2] == ["B", "A"]
    linearity = read_linearity(CASES / "model_linearity.csv")
    assert np.max(np.abs(linearity["inl_lsb"])) == pytest.approx(0.6)
    assert read_params(CASES / "model_params.json")["stage1"]["gain"] == 2400.0


@pytest.mark.parametrize("reader, case", [
    (read_loop, "loop_text.data"),
    (read_spectrum, "spectrum_gap.csv"),
    (read_steps, "steps_short_row.csv"),
    (read_params, "report_cut.json"),
])
def test_garbled_curves_fail(reader, case):
    with pytest.raises(CurveError) as caught:
        reader(CASES / "garbled" / case)
    assert not isinstance(caught.value, CurveMissing)


@pytest.mark.parametrize("reader", [read_loop, read_spectrum, read_steps, read_linearity, read_params])
def test_missing_curves_fail(tmp_path, reader):
    with pytest.raises(CurveMissing):
        reader(tmp_path / "absent")


def test_silent_bins_read_as_no_power(tmp_path):
    # DC after the mean is taken off has no power at all, which the bench writes as -inf
    text = (CASES / "model_spectrum.csv").read_text().splitlines()
    text[1] = ",".join(text[1].split(",")[:2] + ["-inf"])
    (tmp_path / "spectrum.csv").write_text("\n".join(text) + "\n")
    table = read_spectrum(tmp_path / "spectrum.csv")
    assert table["power_dbfs"][0] == -np.inf
    assert sfdr(table)["spur_bin"] == 9


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_spectrum_with_a_value_that_is_no_power_fails(tmp_path, value):
    text = (CASES / "model_spectrum.csv").read_text().splitlines()
    text[4] = ",".join(text[4].split(",")[:2] + [value])
    (tmp_path / "spectrum.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(CurveError):
        read_spectrum(tmp_path / "spectrum.csv")


def test_sweep_of_the_model(tmp_path):
    from foyfront.curves import read_sweep
    table = read_sweep(Path(__file__).parent / "cases" / "datasheet" / "model_sndr_frequency.csv")
    assert list(table["bin"]) == [409, 819, 1229, 1639, 2047]
    assert table["sndr_db"][-1] == pytest.approx(57.9)


@pytest.mark.parametrize("damage", ["falling", "garbled", "cut"])
def test_damaged_sweep_fails(tmp_path, damage):
    from foyfront.curves import read_sweep
    lines = (Path(__file__).parent / "cases" / "datasheet" / "model_sndr_frequency.csv").read_text().splitlines()
    if damage == "falling":
        lines[2], lines[3] = lines[3], lines[2]
    elif damage == "garbled":
        lines[4] = lines[4].replace("58.7", "58.7dB")
    else:
        lines[5] = lines[5][:9]
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CurveError):
        read_sweep(path)
