import math

import numpy as np
import pytest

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


def test_against_the_model_takes_only_the_lag_off():
    from foyfront.sine_segment import against_model
    vin, d1, error = segment(lag_ns=2.0, offset_mv=0.0)
    model = np.zeros(len(error))
    model[9] = 0.2
    compared = against_model(vin, d1, error, model)
    # a step that the model gets wrong stays in the difference, at its own place
    assert compared["lag_ns"] == pytest.approx(2.0, abs=0.1)
    assert np.argmax(np.abs(compared["residual_mv"])) == 8
    assert compared["worst_residual_mv"] == pytest.approx(0.2, abs=0.05)
    given = against_model(vin, d1, error, model, lag_ns=2.0)
    assert given["worst_residual_mv"] == pytest.approx(0.2, abs=1e-6)
    with pytest.raises(SegmentError):
        against_model(vin, d1, error, model[:-1])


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
