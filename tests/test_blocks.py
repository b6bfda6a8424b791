import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from foyfront import blocks
from foyfront.blocks import BlockError, Reading, Sample

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "model"
TIMING = {"tau": (5e-9, 4e-9), "slew": (75e6, 90e6)}


def back(stage):
    tau, slew = TIMING["tau"][stage], TIMING["slew"][stage]
    return lambda value: blocks.unsettle(value, 6.5 * 6.25e-9, tau, slew)


def forward(stage, target):
    tau, slew = TIMING["tau"][stage], TIMING["slew"][stage]
    return blocks.settle(0.0, target, 6.5 * 6.25e-9, tau, slew)


# stage transfers: readings made from known terms must give those terms back

TERMS1 = {"A": [1.9971, -0.9990, 2e-5, -4e-4, 9e-4, -4e-4], "B": [1.9968, -0.9985, -3e-5, 2e-4, 5e-4, 5e-4]}
TERMS2 = {"A": [1.9992, -0.9996, -1e-5, 1e-4, -2.2e-4], "B": [1.9990, -0.9994, 2e-5, 0.0, -2.3e-4]}


def synthetic_readings():
    samples = blocks.schedule()[:-2]
    readings = []
    for index, sample in enumerate(samples):
        bank = "AB"[index % 2]
        before = readings[-1] if readings else None
        row = [sample.vin, 0.6 * sample.d1, 1.0]
        row += [before.residue1, 0.6 * before.d1, 0.6 * before.d2] if before else [0.0, 0.0, 0.0]
        residue1 = forward(0, float(np.dot(TERMS1[bank], row)))
        readings.append(Reading(index=index, bank=bank, vin=sample.vin, vref=0.6, d1=sample.d1, d2=sample.d2,
                                residue1=residue1, summing_step=-0.27 * (1e-5 + 1e-4 * sample.vin),
                                residue2=0.0))
    for reading, after in zip(readings, readings[1:]):
        row = [reading.residue1, 0.6 * reading.d2, 1.0, 0.6 * reading.d1, after.vin]
        reading.residue2 = forward(1, float(np.dot(TERMS2[reading.bank], row)))
    return readings


def test_stage_terms_come_back():
    stages = blocks.fit_stages(synthetic_readings(), back(0), back(1))
    for bank in "AB":
        assert stages[bank]["stage1"] == pytest.approx(TERMS1[bank], abs=1e-8)
        assert stages[bank]["stage2"] == pytest.approx(TERMS2[bank], abs=1e-8)
        assert stages[bank]["stage1_residual"] < 1e-9


def test_injection_from_the_summing_node_step():
    charge = blocks.injection(synthetic_readings(), 0.27)
    assert charge["gain"] == pytest.approx(1e-4, rel=1e-6)
    assert charge["offset_v"] == pytest.approx(1e-5, rel=1e-6)


def test_parameters_from_terms():
    # with gain 1e12 the finite-gain factors are 1, and the terms read straight into the equations
    loops = {"s1_gain": 1e12, "s1_beta": 0.27, "s2_gain": 1e12, "s2_beta": 0.29}
    noise = {"sample1_uvrms": 80, "amplify1_uvrms": 90, "storage2_uvrms": 60, "amplify2_uvrms": 70}
    comparators = {"high_offset_mv": 1.0, "low_offset_mv": -2.0, "sigma_mv": 7.0, "cap_unit_sigma": 2e-4}
    stages = {bank: {"stage1": np.array(TERMS1[bank]), "stage2": np.array(TERMS2[bank])} for bank in "AB"}
    charge = {"gain": 1e-4, "offset_v": 1e-5}
    parameters = blocks.model_parameters(loops, noise, comparators, stages, charge, TIMING)
    assert parameters["s1_ratio_in_a"] == pytest.approx((1.9971 - 1e-4) / 2 - 1, abs=1e-9)
    assert parameters["s1_ratio_dac_b"] == pytest.approx(0.9985 - 1, abs=1e-9)
    assert parameters["s1_offset_a_mv"] == pytest.approx(1e3 * (2e-5 - 1e-5), abs=1e-9)
    assert parameters["s1_memory_dac1_a"] == pytest.approx(9e-4)
    # stage 2: Cd/Cf from the DAC2 term, then the charge lost from the residue's term
    assert parameters["s2_ratio_a"] == pytest.approx(0.9996 - 1, abs=1e-9)
    assert parameters["s2_transfer_a"] == pytest.approx(1.9992 / 1.9996 - 1, abs=1e-9)
    assert parameters["s2_coupling_input_b"] == pytest.approx(-2.3e-4)
    assert parameters["s1_tau_ns"] == pytest.approx(5.0)
    assert parameters["sub2_low_offset_mv"] == -2.0


def test_finite_gain_is_divided_out():
    loops = {"s1_gain": 5000.0, "s1_beta": 0.25, "s2_gain": 7000.0, "s2_beta": 0.3}
    noise = dict.fromkeys(["sample1_uvrms", "amplify1_uvrms", "storage2_uvrms", "amplify2_uvrms"], 0.0)
    comparators = {"high_offset_mv": 0.0, "low_offset_mv": 0.0, "sigma_mv": 0.0, "cap_unit_sigma": 0.0}
    # exact ratios, so the terms are the finite-gain factors alone
    factor1 = (1 + 1 / 5000) / (1 + 1 / (0.25 * 5000))
    factor2 = 1 / (1 + 1 / (0.3 * 7000))
    stages = {bank: {"stage1": np.array([2 * factor1, -factor1, 0, 0, 0, 0]),
                     "stage2": np.array([2 * factor2, -factor2, 0, 0, 0])} for bank in "AB"}
    parameters = blocks.model_parameters(loops, noise, comparators, stages,
                                         {"gain": 0.0, "offset_v": 0.0}, TIMING)
    for name in ("s1_ratio_in_a", "s1_ratio_dac_b", "s2_ratio_a", "s2_transfer_b"):
        assert parameters[name] == pytest.approx(0.0, abs=1e-12)


def test_unsettle_inverts_settle():
    for target in (-0.9, -0.3, 0.0, 0.2, 0.5, 1.1):
        value = forward(0, target)
        assert back(0)(value) == pytest.approx(target, abs=1e-12)


def test_slew_limit_is_a_straight_line():
    # 1 V from 0 with 0.1 V/ns and 5 ns: slewing for 5 ns, then the last 0.5 V as a single pole
    assert blocks.settle(0, 1.0, 3e-9, 5e-9, 1e8) == pytest.approx(0.3)
    assert blocks.settle(0, 1.0, 10e-9, 5e-9, 1e8) == pytest.approx(1 - 0.5 * math.exp(-1))


def test_settling_matches_the_model(tmp_path):
    cases = [(0.0, 0.5, 40.625e-9, 5e-9, 75e6), (0.1, -0.6, 20e-9, 4e-9, 90e6), (0, 0.3, 1e-9, 5e-9, 0.0)]
    lines = ["`timescale 1ns/1ps", "module check;", '`include "settling.svh"', "initial begin"]
    for case in cases:
        lines.append(f'    $display("%.12e", settle({case[0]}, {case[1]}, {case[2]}, {case[3]}, {case[4]}));')
    lines += ["end", "endmodule"]
    (tmp_path / "check.sv").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(tmp_path / "check.vvp"),
                    str(tmp_path / "check.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "check.vvp")], check=True, capture_output=True,
                            text=True).stdout.split()
    assert [float(value) for value in output[:3]] == pytest.approx([blocks.settle(*case) for case in cases],
                                                                   abs=1e-12)


# the schedule and the sequencer's timeline

def test_schedule_keeps_residues_in_range():
    samples = blocks.schedule()
    assert samples == blocks.schedule()
    measured = samples[blocks.WARMUP:-2]
    assert len(measured) == blocks.MEASURED
    for sample in measured:
        residue = 2 * sample.vin - 0.6 * sample.d1
        assert abs(residue) <= blocks.RESIDUE_LIMIT
        assert abs(2 * residue - 0.6 * sample.d2) <= blocks.RESIDUE_LIMIT
    assert {s.d1 for s in measured} == {-1, 0, 1} and {s.d2 for s in measured} == {-1, 0, 1}


def test_timeline_follows_the_forced_digits(tmp_path):
    compiled = tmp_path / "timeline.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled)]
                   + [str(ROOT / name) for name in ("rtl/sequencer.sv", "rtl/subadc_logic.sv",
                                                     "rtl/sequencer_cosim.sv", "benches/model/timeline_tb.sv")],
                   check=True)
    samples = [Sample(0.0, 0, 0), Sample(0.1, 1, -1), Sample(0.0, -1, 1), Sample(0.0, 0, 0)]
    states = blocks.control_timeline(samples, tmp_path, compiled)

    def bit(name, when):
        position = blocks.CONTROLS.index(name)
        latest = max(moment for moment in states if moment <= when)
        return states[latest][position] == "1"

    for index, sample in enumerate(samples[:-1]):
        amplify = blocks.FIRST_S + index * blocks.CONVERSION_S + 11 * blocks.TICK_S
        unfold = amplify - 11 * blocks.TICK_S + blocks.CONVERSION_S + 3 * blocks.TICK_S
        assert (bit("sel1p", amplify), bit("sel10", amplify), bit("sel1n", amplify)) == \
            (sample.d1 == 1, sample.d1 == 0, sample.d1 == -1)
        assert (bit("sel2p", unfold), bit("sel20", unfold), bit("sel2n", unfold)) == \
            (sample.d2 == 1, sample.d2 == 0, sample.d2 == -1)
    sources = "\n".join(blocks.control_sources(states, 1.8))
    assert sources.count("pwl(") == 43


# figures of the block benches, from runs at tt

def test_comparator_figures():
    figures = blocks.comparator_figures((CASES / "thresholds.log").read_text(),
                                        (CASES / "comparators.log").read_text(), 0.6)
    assert figures["high_offset_mv"] == pytest.approx(149.831 - 150)
    assert figures["low_offset_mv"] == pytest.approx(-149.831 + 150)
    assert 3 < figures["sigma_mv"] < 15
    assert 0 < figures["cap_unit_sigma"] < 1e-3
    assert figures["cap_unit_pf"] == pytest.approx(0.981, abs=0.001)


def test_loop_figures():
    loops = blocks.figures((CASES / "loops.log").read_text(), ["s1_gain", "s1_unity_hz", "s2_beta"], "loops")
    assert loops["s1_gain"] == pytest.approx(5307.47)
    assert loops["s1_unity_hz"] == pytest.approx(3.18953e7)
    assert loops["s2_beta"] == pytest.approx(0.289881)


def test_failed_loop_fails():
    log = (CASES / "loops.log").read_text().replace("s2_unity_hz = 3.88136E+07", "s2_unity_hz = fail")
    with pytest.raises(BlockError):
        blocks.figures(log, ["s2_unity_hz"], "loops")


def test_missing_threshold_fails():
    lines = (CASES / "comparators.log").read_text().splitlines()
    cut = "\n".join(line for line in lines if not line.startswith("threshold 11 "))
    with pytest.raises(BlockError):
        blocks.comparator_figures((CASES / "thresholds.log").read_text(), cut, 0.6)


def test_truncated_comparator_log_fails():
    text = (CASES / "comparators.log").read_text()
    with pytest.raises(BlockError):
        blocks.comparator_figures((CASES / "thresholds.log").read_text(), text[: len(text) // 2], 0.6)


def test_garbled_stage_raw_fails(tmp_path):
    (tmp_path / "stages.raw").write_bytes(b"Title: stages\nNo. Variables: x\nBinary:\n" + bytes(64))
    with pytest.raises(BlockError):
        blocks.read_stage_run(tmp_path / "stages.raw", blocks.schedule())


def test_simulator_error_fails(tmp_path):
    deck = "broken deck\nR1 a 0 1k\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BlockError):
        blocks.simulate(deck, "broken", tmp_path)


def test_deck_seed_goes_ahead_of_the_header(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include circuits/subadc.spice\n.param MC_MM_SWITCH=1\n.option seed=7\nV1 a 0 1\n.end\n")
    lines = blocks.prepare_deck(deck, "/h.spice", "/n.spice").splitlines()
    assert lines[:4] == ["title", ".option seed=7", ".include /h.spice", ".include /n.spice"]
    assert ".include circuits/subadc.spice" not in lines
    assert lines.index(".param MC_MM_SWITCH=1") > 3


def test_noise_figures():
    noise = blocks.figures((CASES / "noise.log").read_text(),
                           ["sample1_uvrms", "amplify1_uvrms", "storage2_uvrms", "amplify2_uvrms", "input_uvrms"],
                           "noise")
    terms = [noise[name] for name in ("sample1_uvrms", "amplify1_uvrms", "storage2_uvrms", "amplify2_uvrms")]
    assert noise["input_uvrms"] == pytest.approx(math.sqrt(sum(term ** 2 for term in terms)), rel=1e-4)


def test_slew_rates_leave_out_the_feedthrough(tmp_path):
    # stage 1 kicks 0.3 V the wrong way, then ramps at 75 V/us into 1.5 V; stage 2 jumps
    # to 0.5 V at once, then ramps at 90 V/us into 1.7 V
    from synthetic import write_raw
    samples = blocks.schedule()
    start = blocks.FIRST_S + (len(samples) - 2) * blocks.CONVERSION_S
    time = np.arange(0.0, start + 2 * blocks.CONVERSION_S, 0.05e-9)
    since1 = time - (start + 8 * blocks.TICK_S)
    since1 = np.maximum(since1, -1e-12)
    out1 = np.where(since1 < 0, 0.0, np.minimum(1.5, -0.3 * np.exp(-since1 / 0.3e-9) + 75e6 * since1))
    since2 = time - (start + blocks.CONVERSION_S)
    out2 = np.where(since2 < 0, 0.0, np.minimum(1.7, 0.5 + 90e6 * since2))
    path = tmp_path / "stages.raw"
    write_raw(path, {"time": time, "v(out1p)": 0.9 + out1 / 2, "v(out1n)": 0.9 - out1 / 2,
                     "v(resp)": 0.9 + out2 / 2, "v(resn)": 0.9 - out2 / 2})
    from foyfront.rawfile import read_raw
    rates = blocks.slew_rates(read_raw(path), samples)
    assert rates == pytest.approx((75.0, 90.0), rel=0.01)


def _slew_run(tmp_path, rate1, rate2, window_s=6 * 6.25e-9):
    """Both stages ramp from their start at the given rates, without reaching a rail."""
    from synthetic import write_raw
    samples = blocks.schedule()
    start = blocks.FIRST_S + (len(samples) - 2) * blocks.CONVERSION_S
    time = np.arange(0.0, start + 2 * blocks.CONVERSION_S, 0.05e-9)
    since1 = np.clip(time - (start + 8 * blocks.TICK_S), 0.0, window_s)
    since2 = np.clip(time - (start + blocks.CONVERSION_S), 0.0, window_s)
    out1, out2 = rate1 * since1, rate2 * since2
    path = tmp_path / "stages.raw"
    write_raw(path, {"time": time, "v(out1p)": 0.9 + out1 / 2, "v(out1n)": 0.9 - out1 / 2,
                     "v(resp)": 0.9 + out2 / 2, "v(resn)": 0.9 - out2 / 2})
    from foyfront.rawfile import read_raw
    return read_raw(path), samples


def test_slow_stage_gives_its_rate(tmp_path):
    # stage 2 at 12 V/us covers 0.45 V of its range in the window, and still reads 12
    raw, samples = _slew_run(tmp_path, 75e6, 12e6)
    assert blocks.slew_rates(raw, samples) == pytest.approx((75.0, 12.0), rel=0.02)


def test_stage_that_hardly_moves_fails(tmp_path):
    raw, samples = _slew_run(tmp_path, 75e6, 3e6)
    with pytest.raises(blocks.BlockError):
        blocks.slew_rates(raw, samples)


def test_bench_includes_are_written_in(tmp_path):
    (tmp_path / "benches" / "model").mkdir(parents=True)
    (tmp_path / "benches" / "part.inc").write_text("R1 a 0 1k\n")
    deck = tmp_path / "benches" / "model" / "deck.sp"
    deck.write_text("title\n.include benches/part.inc\nV1 a 0 1\n.end\n")
    lines = blocks.prepare_deck(deck, "/h.spice", "/n.spice").splitlines()
    assert "R1 a 0 1k" in lines
    assert not any(line.startswith(".include benches/") for line in lines)


def test_missing_bench_include_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title\n.include benches/absent.inc\n.end\n")
    with pytest.raises(BlockError):
        blocks.prepare_deck(deck, "/h.spice", "/n.spice")
