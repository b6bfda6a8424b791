import math

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))

from foyfront.sine_segment import RATE_HZ, SINE_HZ, SegmentError, fit, main, read_steps


def segment(lag_ns=3.0, offset_mv=0.1, kick_mv=0.0, steps=14, sine_hz=SINE_HZ, start=1.3e-7):
    """Samples of a sine (bin 409 unless told), the error of a lag and an offset, and a kick at step 7."""
    amplitude = 600 * 10 ** (-1 / 20)
    omega = 2 * math.pi * sine_hz
    times = np.arange(steps) / RATE_HZ + start
    vin = amplitude * np.sin(omega * times)
    error = offset_mv + amplitude * (np.sin(omega * (times - 1e-9 * lag_ns)) - np.sin(omega * times))
    if kick_mv:
        error[7] += kick_mv
    d1 = np.where(vin > 150, 1, np.where(vin < -150, -1, 0))
    return vin, d1, error


def test_lag_and_offset_come_back():
    result = fit(*segment())
    assert result["lag_ns"] == pytest.approx(3.0, rel=1e-3)
    assert result["offset_mv"] == pytest.approx(0.1, abs=1e-3)
    assert result["worst_residual_mv"] < 1e-3


def test_a_kick_stays_in_the_residual():
    # 0.5 mV at one step moves the fit a little; most of it stays at that step
    result = fit(*segment(kick_mv=0.5))
    residual = result["residual_mv"]
    assert np.argmax(np.abs(residual)) == 6
    assert residual[6] == pytest.approx(0.5, abs=0.1)


def test_jumps_of_the_first_digit_are_counted():
    vin, d1, error = segment()
    d1 = np.zeros_like(d1)
    d1[5], d1[6] = -1, 1
    result = fit(vin, d1, error)
    assert result["jumps"] == 1
    assert result["jump_residual_mv"] < 1e-3


def test_too_few_steps_fail():
    vin, d1, error = segment(steps=4)
    with pytest.raises(SegmentError):
        fit(vin, d1, error)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ramp_steps.csv"
    path.write_text("step,vin_mv,d1,d2\n0,1.0,1,0\n")
    with pytest.raises(SegmentError):
        read_steps(path)
    assert main([str(path)]) == 1


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "ramp_steps.csv"
    path.write_text("step,vin_mv,d1,d2,coarse,bank,residue_mv,ideal_mv,error_mv,code,ideal_code\n0,1.0,1,0,5,A,1.0,1.0,")
    with pytest.raises(SegmentError):
        read_steps(path)


def test_segment_crosses_zero_between_steps_6_and_7():
    from foyfront.sine_segment import DISCARDED, segment_inputs
    amplitude = 0.6 * 10 ** (-1 / 20)
    slow = segment_inputs(409, DISCARDED + 14)[DISCARDED:]
    # 1 MHz: half a conversion either side of the crossing is sin(pi 409/4096) of the amplitude
    assert slow[6] == pytest.approx(-amplitude * math.sin(math.pi * 409 / 4096))
    assert slow[7] == pytest.approx(-slow[6])
    fast = segment_inputs(2047, DISCARDED + 14)[DISCARDED:]
    # near half the rate every step crosses zero at almost full scale
    assert np.all(np.sign(fast[1:]) == -np.sign(fast[:-1]))
    assert np.min(np.abs(fast)) > 0.99 * amplitude


def test_errors_against_the_held_input():
    from foyfront.sine_segment import sampled_errors
    # Cs1 held 0.2501 V with D1 = 0 and D2 = +1: the ideal residue is 0.4004, the residue 0.4010 V
    assert sampled_errors([401.0], [0], [1], [0.2501]) == pytest.approx([0.15])
    assert sampled_errors([-401.0], [0], [-1], [-0.2501]) == pytest.approx([-0.15])


def test_bottom_plates_are_read_at_each_release(tmp_path):
    from synthetic import write_raw
    from foyfront.rawfile import read_raw
    from foyfront.sine_segment import sampled_inputs
    time = np.arange(0.0, 700e-9, 0.1e-9)
    falls = 221.875e-9 + np.arange(5) * 100e-9 + 6.5 * 6.25e-9
    be = np.where(np.any([(time > fall - 40e-9) & (time < fall) for fall in falls], axis=0), 1.8, 0.0)
    held = np.array([0.1, -0.2, 0.3, -0.4, 0.5])
    # each input is held until 5 ns after its release, as the input gates open at tick 7
    level = held[np.clip(np.searchsorted(falls + 5e-9, time), 0, 4)]
    path = tmp_path / "ramp.raw"
    write_raw(path, {"time": time, "v(be_sample)": be,
                     "v(xdut.xmdac1.hap)": 0.9 + level / 2, "v(xdut.xmdac1.han)": 0.9 - level / 2,
                     "v(xdut.xmdac1.hbp)": 0.9 + level / 2 + 1e-3, "v(xdut.xmdac1.hbn)": 0.9 - level / 2 + 1e-3})
    assert sampled_inputs(read_raw(path), 5) == pytest.approx(held, abs=2e-4)
    with pytest.raises(SegmentError):
        sampled_inputs(read_raw(path), 7)


def test_half_the_rate_has_no_slope():
    vin, d1, error = segment()
    with pytest.raises(SegmentError):
        fit(vin, d1, error, sine_hz=RATE_HZ / 2)


def test_near_half_the_rate_the_lag_comes_back_off_the_peaks():
    # bin 2047 with samples a quarter of the way from the crossings: a lag of 2.5 ns and a kick
    vin, d1, error = segment(lag_ns=2.5, offset_mv=0.0, kick_mv=0.3, sine_hz=2047 * RATE_HZ / 4096,
                             start=0.25 / RATE_HZ)
    result = fit(vin, d1, error, sine_hz=2047 * RATE_HZ / 4096)
    assert result["lag_ns"] == pytest.approx(2.5, abs=0.2)
    assert np.argmax(np.abs(result["residual_mv"])) == 6


def test_at_the_peaks_the_lag_must_be_given():
    # samples at the peaks of a sine near half the rate: a lag reads as a gain error there
    sine_hz = 2047 * RATE_HZ / 4096
    vin, d1, error = segment(lag_ns=2.5, offset_mv=0.0, sine_hz=sine_hz, start=0.5 / RATE_HZ / (2 * 2047 / 4096))
    with pytest.raises(SegmentError):
        fit(vin, d1, error, sine_hz=sine_hz)
    given = fit(vin, d1, error, sine_hz=sine_hz, offset=False, lag_ns=2.5)
    assert given["worst_residual_mv"] < 1e-6
    # 2.5 ns at 5 MHz takes 1.6 mV off a 535 mV peak
    assert error[0] == pytest.approx(-534.75 * (1 - math.cos(2 * math.pi * sine_hz * 2.5e-9)), rel=1e-3)
