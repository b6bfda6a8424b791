import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from foyfront import blocks
from foyfront.blocks import BlockError, Reading, Sample

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "model"
def back(stage):
    tau, slew = (5e-9, 4e-9)[stage], (75e6, 90e6)[stage]
    return lambda value: blocks.unsettle(value, 6.5 * 6.25e-9, tau, slew)


def forward(stage, target):
    tau, slew = (5e-9, 4e-9)[stage], (75e6, 90e6)[stage]
    return blocks.settle(0.0, target, 6.5 * 6.25e-9, tau, slew)


# stage transfers: readings made from known terms must give those terms back

LOOPS = {"s1_gain": 5000.0, "s1_beta": 0.27, "s2_gain": 7000.0, "s2_beta": 0.29}
RATIOS = {"a": {"s1_ratio_in": 2e-4, "s1_ratio_dac": -1e-4, "s2_ratio": 3e-4, "s2_transfer": -2e-4},
          "b": {"s1_ratio_in": -1e-4, "s1_ratio_dac": 5e-5, "s2_ratio": -2e-4, "s2_transfer": 1e-4}}
RANGES = (1.1, 1.05)
# on grid points of the recovery search
RECOVERY = (blocks.RECOVERY_TAUS[10], blocks.RECOVERY_SLEWS[8])
TERMS1 = {"tail": 3e-4, "injection_gain": 2e-4, "recovery_kick": -4e-4, "recovery_slew": -0.2,
          "recovery_over": -2e-3, "offset_A": 2e-5, "offset_B": -3e-5, "memory_residue_A": 1e-4,
          "memory_residue_B": -8e-4, "memory_dac2_A": -4e-4, "memory_dac2_B": 5e-4}
TERMS2 = {"tail": 2e-4, "recovery_over": -1e-3, "offset_A": -1e-5, "offset_B": 2e-5, "coupling_dac1_A": 1e-4,
          "coupling_dac1_B": 0.0, "coupling_input_A": -2.2e-4, "coupling_input_B": -2.3e-4}
TIMING = {"tau": (5e-9, 4e-9), "slew": (75e6, 90e6), "range": RANGES}


def factors():
    factor1 = (1 + 1 / 5000) / (1 + 1 / (0.27 * 5000))
    factor2 = 1 / (1 + 1 / (0.29 * 7000))
    return factor1, factor2


def synthetic_readings():
    """Readings of the stage bench's schedule made from the model's own equations."""
    factor1, factor2 = factors()
    samples = blocks.schedule()[:-2]
    readings = []
    for index, sample in enumerate(samples):
        bank = "AB"[index % 2]
        reading = Reading(index=index, bank=bank, vin=sample.vin, vref=0.6, d1=sample.d1, d2=sample.d2,
                          residue1=0.0, residue2=0.0)
        before = readings[-1] if readings else None
        ideal1 = blocks.stage1_ideal(reading, factor1, RATIOS)
        target = ideal1 * (1 - TERMS1["tail"]) + TERMS1["injection_gain"] * sample.vin + TERMS1[f"offset_{bank}"]
        if before is not None:
            kick = 2 * sample.vin - before.d1 * 0.6
            target += (TERMS1["recovery_kick"] * kick
                       + TERMS1["recovery_slew"] * blocks.recovery_residual(kick, *RECOVERY)
                       + TERMS1["recovery_over"] * blocks.clip(blocks.stage1_ideal(before, factor1, RATIOS),
                                                               RANGES[0], 0.27)[1]
                       + TERMS1[f"memory_residue_{bank}"] * before.residue1
                       + TERMS1[f"memory_dac2_{bank}"] * before.d2 * 0.6)
        reading.residue1 = blocks.clip(forward(0, target), RANGES[0], 0.27)[0]
        readings.append(reading)
    for before, reading, after in zip(readings, readings[1:], readings[2:]):
        ideal2 = blocks.stage2_ideal(reading, factor2, RATIOS)
        bank = reading.bank
        target = (ideal2 * (1 - TERMS2["tail"]) + TERMS2[f"offset_{bank}"]
                  + TERMS2[f"coupling_dac1_{bank}"] * reading.d1 * 0.6 + TERMS2[f"coupling_input_{bank}"] * after.vin
                  + TERMS2["recovery_over"] * blocks.clip(blocks.stage2_ideal(before, factor2, RATIOS),
                                                          RANGES[1])[1])
        reading.residue2 = blocks.clip(forward(1, target), RANGES[1])[0]
    return readings


def test_stage_terms_come_back():
    stages = blocks.fit_stages(synthetic_readings(), LOOPS, RATIOS, TIMING)
    assert (stages["recovery_tau"], stages["recovery_slew"]) == RECOVERY
    # the tail multiplies the whole target in the model and the capacitors' part in the fit
    for name, value in TERMS1.items():
        assert stages["stage1"][name] == pytest.approx(value, abs=2e-6 + 0.01 * abs(value)), name
    for name, value in TERMS2.items():
        assert stages["stage2"][name] == pytest.approx(value, abs=2e-6 + 0.01 * abs(value)), name
    assert stages["stage1_residual"] < 5e-6


def test_parameters_take_the_capacitor_ratios():
    noise = {"sample1_uvrms": 80, "amplify1_uvrms": 90, "storage2_uvrms": 60, "amplify2_uvrms": 70}
    comparators = {"high_offset_mv": 1.0, "low_offset_mv": -2.0, "sigma_mv": 7.0, "cap_unit_sigma": 2e-4}
    stages = {"stage1": dict(TERMS1), "stage2": dict(TERMS2), "recovery_tau": 4e-9, "recovery_slew": 2e7}
    parameters = blocks.model_parameters(LOOPS, noise, comparators, stages, TIMING, RATIOS)
    assert parameters["s1_ratio_in_a"] == 2e-4
    assert parameters["s1_ratio_dac_b"] == 5e-5
    assert parameters["s2_transfer_a"] == -2e-4
    assert parameters["s1_offset_b_mv"] == pytest.approx(-3e-2)
    assert parameters["s1_tau_ns"] == pytest.approx(5.0)
    assert parameters["s1_recovery_tau_ns"] == pytest.approx(4.0)
    assert parameters["s1_recovery_slew_v_per_us"] == pytest.approx(20.0)
    assert parameters["s2_range_v"] == 1.05
    assert parameters["sub2_low_offset_mv"] == -2.0


def test_clip_holds_charge_on_the_bank():
    # stage 1 stopped at 1.6 V of a 1.8 V target with beta 0.27 holds 0.73 * 1.6 + 0.27 * 1.8 on its bank
    held, over = blocks.clip(1.8, 1.6, 0.27)
    assert held == pytest.approx(1.654) and over == pytest.approx(0.2)
    held, over = blocks.clip(-1.8, 1.6, 0.27)
    assert held == pytest.approx(-1.654) and over == pytest.approx(-0.2)
    assert blocks.clip(-1.8, 1.6) == pytest.approx((-1.6, -0.2))
    assert blocks.clip(0.5, 1.6, 0.27) == (0.5, 0.0)


def test_recovery_is_what_the_pole_leaves():
    # small kick: linear, 1 V over 40.625 ns at 5 ns; large kick: slewing first
    assert blocks.recovery_residual(1.0, 5e-9, 1e12) == pytest.approx(math.exp(-40.625 / 5))
    # 2 V at 100 V/us slews for 15 ns down to 0.5 V, then decays as the pole
    assert blocks.recovery_residual(2.0, 5e-9, 100e6) == pytest.approx(0.5 * math.exp(-(40.625 - 15) / 5))
    assert blocks.recovery_residual(-2.0, 5e-9, 100e6) == pytest.approx(-0.5 * math.exp(-(40.625 - 15) / 5))
    # at 20 V/us it still slews at the release
    assert blocks.recovery_residual(2.0, 5e-9, 20e6) == pytest.approx(2.0 - 20e6 * 40.625e-9)


def test_time_constant_of_the_tails():
    grid = np.arange(20e-9, 40.3e-9, 0.25e-9)
    waves = [(grid, final - step * np.exp(-grid / 3.2e-9)) for final, step in ((0.5, 0.4), (-0.3, -0.2), (0.1, 0.5))]
    assert blocks.fit_time_constant(waves, "test") == pytest.approx(3.2e-9, rel=1e-4)


def test_too_few_tails_fail():
    grid = np.arange(20e-9, 40.3e-9, 0.25e-9)
    with pytest.raises(BlockError):
        blocks.fit_time_constant([(grid, 0.5 - 0.4 * np.exp(-grid / 3.2e-9))], "test")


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
    measured = samples[blocks.WARMUP:blocks.WARMUP + blocks.MEASURED]
    assert samples[blocks.WARMUP + blocks.MEASURED:-2] == [Sample(*sample) for sample in blocks.RECOVERY]
    assert sum(abs(sample.vin) > blocks.FULL_SCALE_V for sample in samples) == 4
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


# output ranges

def ranges_log(knee1=(1.0, 1.05), knee2=(0.9, 0.95), gain=9000.0):
    """Levels of the ranges bench from an OTA whose gain falls as 1/(1 + (v/knee)^8) on each side."""
    levels = [0.0, 0.3, 0.6, 0.9, 1.1, 1.3, 1.5, 1.7, -0.3, -0.6, -0.9, -1.1, -1.3, -1.5, -1.7]
    grid = np.linspace(-1.8, 1.8, 36001)
    lines = []
    for stage, (high, low) in ((1, knee1), (2, knee2)):
        knee = np.where(grid >= 0, high, low)
        # input needed for each output, the integral of 1/gain
        slope = -(1 + (np.abs(grid) / knee) ** 8) / gain
        needed = np.concatenate([[0.0], np.cumsum(0.5 * (slope[1:] + slope[:-1]) * np.diff(grid))])
        needed -= np.interp(0.0, grid, needed)
        for index, level in enumerate(levels):
            lines.append(f"level{stage} {index} {level:.6g} {np.interp(level, grid, needed):.9g}")
    return "\n".join(lines) + "\n"


def test_ranges_from_the_gain_walk():
    # the gain falls to a tenth where (v/knee)^8 = 9, v = 1.316 knee, read between the level middles
    first, second = blocks.output_ranges(ranges_log())
    assert first == pytest.approx(1.316 * 1.0, rel=0.05)
    assert second == pytest.approx(1.316 * 0.9, rel=0.05)


def test_ranges_take_the_smaller_side_either_way():
    first, _ = blocks.output_ranges(ranges_log(knee1=(1.1, 0.9)))
    again, _ = blocks.output_ranges(ranges_log(knee1=(0.9, 1.1)))
    assert first == pytest.approx(again, rel=1e-6)
    assert first == pytest.approx(1.316 * 0.9, rel=0.05)


def test_failed_level_fails():
    lines = ranges_log().splitlines()
    lines[5] = "level1 5 1e9 1e9"
    with pytest.raises(BlockError):
        blocks.output_ranges("\n".join(lines))


def test_missing_level_fails():
    text = "\n".join(line for line in ranges_log().splitlines() if not line.startswith("level2 11 "))
    with pytest.raises(BlockError):
        blocks.output_ranges(text)


def test_gain_that_never_falls_fails():
    with pytest.raises(BlockError):
        blocks.output_ranges(ranges_log(knee1=(5.0, 5.0)))
