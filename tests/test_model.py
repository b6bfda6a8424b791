from pathlib import Path

import numpy as np
import pytest

from foyfront import model, spectrum
from foyfront.model import ModelError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.compile_model(ROOT, model.MODEL_SOURCES, tmp_path_factory.mktemp("model") / "model.vvp")


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


def test_ideal_model_has_no_residue_error(compiled, tmp_path):
    steps = model.ramp_steps(model.run_model(compiled, None, tmp_path / "ramp.csv", ["+ramp=16"]), 16)
    assert len(steps) == 16
    assert max(abs(step.error_mv) for step in steps) < 1e-6
    # the 16 levels sit on code edges, so rounding may take a code one lower
    assert all(abs(step.code - step.ideal_code) <= 1 for step in steps)
    assert all(a.bank != b.bank for a, b in zip(steps, steps[1:]))
    assert all(step.coarse == 2 * step.d1 + step.d2 + 3 for step in steps)


def test_ratio_error_of_one_bank(compiled, tmp_path):
    # Cs1/Cb 0.1% large on bank A: its residue grows by 0.1% of 2 Vin, 0.1% of Vin at the input
    parameters = write_parameters(tmp_path / "parameters.txt", {"s1_ratio_in_a": 1e-3})
    steps = model.ramp_steps(model.run_model(compiled, parameters, tmp_path / "ramp.csv", ["+ramp=16"]), 16)
    for step in steps:
        expected = 1e-3 * 1e3 * step.vin if step.bank == "A" else 0.0
        assert step.error_mv == pytest.approx(expected, abs=1e-6)


def test_memory_of_the_conversion_before(compiled, tmp_path):
    # a DAC2 term of 1e-3 moves each stage-1 residue by 1e-3 of the D2 Vref before it, halved at the input
    parameters = write_parameters(tmp_path / "parameters.txt", {"s1_memory_dac2_a": 1e-3, "s1_memory_dac2_b": 1e-3})
    steps = model.ramp_steps(model.run_model(compiled, parameters, tmp_path / "ramp.csv", ["+ramp=16"]), 16)
    for before, step in zip(steps, steps[1:]):
        assert step.error_mv == pytest.approx(1e3 * 0.5 * 1e-3 * before.d2 * 0.6, abs=1e-6)


def test_ideal_sine_is_quantisation_alone(compiled, tmp_path):
    records = model.run_model(compiled, None, tmp_path / "sine.csv", ["+sine=409", "+points=4096"])
    codes = model.codes_of(records, 4096)
    # 6.02 N + 1.76 dB at full scale, 1 dB less at -1 dBFS
    assert spectrum.sndr_db(codes, 409) == pytest.approx(60.96, abs=0.3)


def test_noise_is_drawn_only_when_asked(compiled, tmp_path):
    parameters = write_parameters(tmp_path / "parameters.txt", {"s1_sample_noise_uv": 300})
    quiet = model.run_model(compiled, parameters, tmp_path / "quiet.csv", ["+ramp=8"])
    noisy = model.run_model(compiled, parameters, tmp_path / "noisy.csv", ["+ramp=8", "+noise"])
    again = model.run_model(compiled, parameters, tmp_path / "again.csv", ["+ramp=8", "+noise"])
    assert [r["residue"] for r in quiet] != [r["residue"] for r in noisy]
    assert [r["residue"] for r in noisy] == [r["residue"] for r in again]


def test_unread_parameter_fails(compiled, tmp_path):
    parameters = write_parameters(tmp_path / "parameters.txt", {"s1_ratio_in_c": 1e-3})
    with pytest.raises(ModelError):
        model.run_model(compiled, parameters, tmp_path / "ramp.csv", ["+ramp=4"])


def run_file(tmp_path, lines):
    path = tmp_path / "run.csv"
    path.write_text(",".join(model.COLUMNS) + "\n" + "".join(line + "\n" for line in lines))
    return path


def test_known_error_is_input_referred(tmp_path):
    # 0.4 mV at the input is 1.6 mV on the residue
    lines = [f"{i},{100 * i:.1f},0.1,0.0,0.6,0,0,3,512,A" for i in range(5)]
    lines.append("5,500.0,0.1,0.4016,0.6,0,0,3,855,B")
    steps = model.ramp_steps(model.read_run(run_file(tmp_path, lines)), 1)
    assert steps[0].error_mv == pytest.approx(0.4)
    assert steps[0].bank == "B"


@pytest.mark.parametrize("damage", ["truncated", "garbled", "renumbered", "header"])
def test_damaged_run_fails(tmp_path, damage):
    lines = [f"{i},{100 * i:.1f},0.1,0.4,0.6,0,0,3,855,A" for i in range(6)]
    if damage == "truncated":
        lines[-1] = lines[-1][:12]
    elif damage == "garbled":
        lines[3] = lines[3].replace("0.4", "0.4x")
    elif damage == "renumbered":
        lines[2] = "7" + lines[2][1:]
    path = run_file(tmp_path, lines)
    if damage == "header":
        path.write_text(path.read_text().replace("residue_v", "residue"))
    with pytest.raises(ModelError):
        model.read_run(path)


def test_short_run_fails(tmp_path):
    lines = [f"{i},{100 * i:.1f},0.1,0.4,0.6,0,0,3,855,A" for i in range(6)]
    with pytest.raises(ModelError):
        model.ramp_steps(model.read_run(run_file(tmp_path, lines)), 4)


def test_inputs_make_the_ramp_again(compiled, tmp_path):
    ramp = model.run_model(compiled, None, tmp_path / "ramp.csv", ["+ramp=16"])
    levels = [-0.6 + (0 + 0.5) * 1.2 / 16] * model.DISCARDED + [-0.6 + (k + 0.5) * 1.2 / 16 for k in range(16)]
    inputs = model.write_inputs(levels, tmp_path / "inputs.txt")
    again = model.run_model(compiled, None, tmp_path / "again.csv", [f"+inputs={inputs}"])
    assert [r["vin"] for r in again[:21]] == pytest.approx([r["vin"] for r in ramp[:21]], abs=1e-9)
    assert [r["code"] for r in again[:21]] == [r["code"] for r in ramp[:21]]


def test_recovery_follows_the_kick(compiled, tmp_path):
    # a kick term of 1e-3 moves each residue by 1e-3 of (2 Vs - D1' Vref), halved at the input
    pattern = (0.55, -0.55, 0.1, 0.9, -0.4)
    parameters = write_parameters(tmp_path / "parameters.txt", {"s1_recovery_kick": 1e-3})
    inputs = model.write_inputs(model.steps_inputs(pattern), tmp_path / "inputs.txt")
    steps = model.pattern_steps(model.run_model(compiled, parameters, tmp_path / "run.csv", [f"+inputs={inputs}"]),
                                pattern)
    d1 = [1, -1, 0, 1, -1]
    previous = [1, *d1[:-1]]
    for step, vin, last in zip(steps, pattern, previous):
        assert step.error_mv == pytest.approx(1e3 * 0.5 * 1e-3 * (2 * vin - last * 0.6), abs=1e-6)


def test_over_range_is_held_as_charge(compiled, tmp_path):
    # +0.9 V with D1 = +1 asks 1.2 V of OTA1; stopped at 1.0 V with beta 0.3 the bank holds 0.7 + 0.36
    pattern = (0.1, 0.9, 0.1)
    parameters = write_parameters(tmp_path / "parameters.txt", {"s1_range_v": 1.0, "s1_beta": 0.3})
    inputs = model.write_inputs(model.steps_inputs(pattern), tmp_path / "inputs.txt")
    records = model.run_model(compiled, parameters, tmp_path / "run.csv", [f"+inputs={inputs}"])
    steps = model.pattern_steps(records, pattern)
    # stage 2 unfolds 1.06 V into 2 x 1.06 - 0.6 = 1.52 V, so the residue falls 0.28 V short
    assert steps[1].residue == pytest.approx(2 * (0.7 + 0.36) - 0.6, abs=1e-6)
    assert steps[0].error_mv == pytest.approx(0.0, abs=1e-6) and steps[2].error_mv == pytest.approx(0.0, abs=1e-6)
    assert model.step_error(steps, pattern) == pytest.approx(0.0, abs=1e-6)


def test_step_error_keeps_in_range_conversions(tmp_path):
    steps = [model.Step(index=i, vin=v, vref=0.6, d1=0, d2=0, coarse=3, bank="A", residue=0.0, ideal_residue=0.0,
                        error_mv=e, code=0, ideal_code=0) for i, (v, e) in enumerate([(0.5, 0.2), (0.9, 5.0), (-0.5, -0.3)])]
    assert model.step_error(steps, (0.5, 0.9, -0.5)) == pytest.approx(0.3)
    steps[0].error_mv, steps[2].error_mv = -0.4, 0.3
    assert model.step_error(steps, (0.5, 0.9, -0.5)) == pytest.approx(0.4)
    with pytest.raises(ModelError):
        model.step_error(steps[1:2], (0.9,))


def test_run_that_took_other_inputs_fails(compiled, tmp_path):
    pattern = (0.1, -0.2)
    inputs = model.write_inputs(model.steps_inputs((0.1, -0.3)), tmp_path / "inputs.txt")
    records = model.run_model(compiled, None, tmp_path / "run.csv", [f"+inputs={inputs}"])
    with pytest.raises(ModelError):
        model.pattern_steps(records, pattern)


def test_garbled_inputs_fail(compiled, tmp_path):
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("0.1\n0.1\nzero\n")
    with pytest.raises(ModelError):
        model.run_model(compiled, None, tmp_path / "run.csv", [f"+inputs={inputs}"])
