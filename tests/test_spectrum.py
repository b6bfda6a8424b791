import numpy as np
import pytest

from foyfront.spectrum import SpectrumError, power_spectrum, sndr_db

POINTS = 4096
BIN = 409


def sine(amplitude_codes, noise_codes, seed=3, signal_bin=BIN):
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * signal_bin * np.arange(POINTS) / POINTS
    return 512 + amplitude_codes * np.sin(phase + 0.3) + rng.normal(0, noise_codes, POINTS)


def expected_db(amplitude_codes, noise_codes):
    return 10 * np.log10(amplitude_codes ** 2 / 2 / noise_codes ** 2)


@pytest.mark.parametrize("noise", [0.5, 2.0, 8.0])
def test_known_sndr(noise):
    # 0.15 dB is well inside the 3 dB of a factor of two in noise power
    assert sndr_db(sine(456.3, noise), BIN) == pytest.approx(expected_db(456.3, noise), abs=0.15)


def test_twice_the_noise_power_is_three_db():
    quiet = sndr_db(sine(456.3, 2.0), BIN)
    loud = sndr_db(sine(456.3, 2.0 * np.sqrt(2)), BIN)
    assert quiet - loud == pytest.approx(3.01, abs=0.2)


def test_wrong_signal_bin_fails():
    with pytest.raises(SpectrumError):
        sndr_db(sine(456.3, 2.0), BIN + 1)


def test_signal_level_in_dbfs():
    # -1 dBFS: 512 codes times 10^(-1/20)
    _, dbfs = power_spectrum(sine(512 * 10 ** (-1 / 20), 0.5))
    assert dbfs[BIN] == pytest.approx(-1.0, abs=0.01)


def test_harmonic_counts_as_distortion():
    clean = sine(456.3, 1.0)
    distorted = clean + 4.0 * np.sin(2 * np.pi * 3 * BIN * np.arange(POINTS) / POINTS)
    expected = 10 * np.log10(456.3 ** 2 / 2 / (1.0 + 4.0 ** 2 / 2))
    assert sndr_db(distorted, BIN) == pytest.approx(expected, abs=0.15)


@pytest.mark.parametrize("record", [np.zeros(7), np.full(4096, np.nan), np.zeros((64, 64))])
def test_bad_record_fails(record):
    with pytest.raises(SpectrumError):
        sndr_db(record, 5)
