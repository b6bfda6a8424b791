import json
from pathlib import Path

import numpy as np
import pytest

from foyfront.ramp import RampError, analyse, digit, output_code, ideal_code, unfolded_bank
from foyfront.rawfile import RawFileError, read_raw
from synthetic import ramp_vectors, write_raw


def run(tmp_path, **options):
    path = tmp_path / "ramp.raw"
    write_raw(path, ramp_vectors(**options))
    return analyse(read_raw(path))


def test_ideal_front_end_has_no_error(tmp_path):
    steps, summary = run(tmp_path)
    assert summary["steps"] == 8
    assert summary["error_mv"] < 1e-6
    assert summary["code_errors"] == 0
    assert summary["coarse_errors"] == 0
    assert summary["bank_repeats"] == 0


def test_known_error_is_input_referred(tmp_path):
    # 0.4 mV at the input is 1.6 mV at the residue; a missed factor of 4 or 2 shows
    steps, summary = run(tmp_path, errors_mv={3: 0.4})
    assert summary["error_mv"] == pytest.approx(0.4, abs=1e-6)
    assert steps[3].error_mv == pytest.approx(0.4, abs=1e-6)


def test_sign_of_error(tmp_path):
    steps, _ = run(tmp_path, errors_mv={2: -0.7})
    assert steps[2].error_mv == pytest.approx(-0.7, abs=1e-6)


@pytest.mark.parametrize("errors", [{2: 0.3, 5: -0.5}, {2: -0.5, 5: 0.3}])
def test_worst_in_both_orders(tmp_path, errors):
    _, summary = run(tmp_path, errors_mv=errors)
    assert summary["error_mv"] == pytest.approx(0.5, abs=1e-6)


def test_large_error_counts_as_code_error(tmp_path):
    _, summary = run(tmp_path, errors_mv={4: 3.0})
    assert summary["code_errors"] == 1


def test_swapped_sampling_edge_is_caught(tmp_path):
    with pytest.raises(RampError):
        run(tmp_path, swap_edge=True)


def test_ascii_raw_reads_the_same(tmp_path):
    vectors = ramp_vectors(steps=4, step_s=1e-9)
    write_raw(tmp_path / "a.raw", vectors, binary=False)
    write_raw(tmp_path / "b.raw", vectors, binary=True)
    ascii_raw, binary_raw = read_raw(tmp_path / "a.raw"), read_raw(tmp_path / "b.raw")
    assert np.allclose(ascii_raw["v(betp)"], binary_raw["v(betp)"])


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    write_raw(path, ramp_vectors())
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    write_raw(path, ramp_vectors())
    data = path.read_bytes().replace(b"No. Variables:", b"No Variables", 1)
    path.write_bytes(data)
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("missing", ["v(clk)", "v(xdut.xmdac1.bkb_fn)"])
def test_missing_vector_fails(tmp_path, missing):
    vectors = ramp_vectors()
    del vectors[missing]
    write_raw(tmp_path / "ramp.raw", vectors)
    with pytest.raises(RawFileError):
        analyse(read_raw(tmp_path / "ramp.raw"))


def test_codes():
    assert ideal_code(0.0, 0.6) == 512
    assert ideal_code(0.6, 0.6) == 1023
    assert ideal_code(-0.6, 0.6) == 0
    assert output_code(0.0, 0.6, 0, 0) == 512
    assert output_code(-0.6, 0.6, -1, -1) == 0
    assert digit(True, True) == 1 and digit(False, True) == 0 and digit(False, False) == -1
    with pytest.raises(RampError):
        digit(True, False)


def test_back_end_kick_after_the_fall_is_not_residue(tmp_path):
    # the back end's own switch charge lands after be_sample falls
    vectors = ramp_vectors()
    time = vectors["time"]
    sample = vectors["v(be_sample)"]
    after_fall = np.zeros_like(time, dtype=bool)
    falls = np.nonzero((sample[:-1] > 0.9) & (sample[1:] <= 0.9))[0]
    for index in falls:
        after_fall[index + 1:index + 40] = True
    vectors["v(betp)"] = vectors["v(betp)"] + np.where(after_fall, 0.05, 0.0)
    write_raw(tmp_path / "ramp.raw", vectors)
    _, summary = analyse(read_raw(tmp_path / "ramp.raw"))
    assert summary["error_mv"] < 1e-6


CASES = Path(__file__).parent / "cases"


def case(name):
    return json.loads((CASES / name).read_text())


def test_banks_alternate_on_the_plates(tmp_path):
    steps, summary = run(tmp_path)
    assert [step.bank for step in steps] == ["A", "B"] * 4
    assert summary["bank_repeats"] == 0


def test_bank_repeat_is_counted(tmp_path):
    steps, summary = run(tmp_path, **case("bank_repeat.json"))
    assert [step.bank for step in steps] == ["A", "B", "A", "A", "B", "A", "B", "A"]
    assert summary["bank_repeats"] == 1


@pytest.mark.parametrize("entry", case("bank_signals.json"))
def test_unfolded_bank_in_both_orders(entry):
    if entry["bank"] is None:
        with pytest.raises(RampError):
            unfolded_bank(entry["signal"])
    else:
        assert unfolded_bank(entry["signal"]) == entry["bank"]


def test_quiet_bank_plates_fail(tmp_path):
    with pytest.raises(RampError):
        run(tmp_path, **case("bank_quiet.json"))


def test_plate_list_cut_short_fails():
    with pytest.raises(RawFileError):
        read_raw(CASES / "plates_cut_short.txt")


def test_first_common_mode(tmp_path):
    # the first kept residue alone carries the offset; a later window or a halved sum would show
    _, summary = run(tmp_path, **case("first_cm.json"))
    assert summary["first_cm_v"] == pytest.approx(0.937, abs=1e-9)
    _, summary = run(tmp_path)
    assert summary["first_cm_v"] == pytest.approx(0.9, abs=1e-9)


def test_missing_residue_side_fails(tmp_path):
    vectors = ramp_vectors()
    del vectors["v(resn)"]
    write_raw(tmp_path / "ramp.raw", vectors)
    with pytest.raises(RawFileError):
        analyse(read_raw(tmp_path / "ramp.raw"))
