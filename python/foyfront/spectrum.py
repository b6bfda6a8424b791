"""Spectrum and SNDR of a coherently sampled sine."""

import numpy as np

FULL_SCALE_CODES = 1024


class SpectrumError(ValueError):
    pass


def power_spectrum(codes):
    """One-sided power of each bin, in dB below a full-scale sine, DC removed.

    The record must hold a whole number of cycles, so no window is used."""
    samples = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or len(samples) < 16 or len(samples) % 2:
        raise SpectrumError("the record must be an even number of samples, at least 16")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds a value that is not a number")
    count = len(samples)
    amplitude = 2.0 * np.abs(np.fft.rfft(samples - samples.mean())) / count
    amplitude[-1] /= 2.0
    power = amplitude ** 2 / 2.0
    full_scale = (FULL_SCALE_CODES / 2.0) ** 2 / 2.0
    with np.errstate(divide="ignore"):
        dbfs = 10.0 * np.log10(power / full_scale)
    return power, dbfs


def sndr_db(codes, signal_bin):
    """Signal power in its bin over the power of every other bin but DC."""
    power, _ = power_spectrum(codes)
    if not 0 < signal_bin < len(power) - 1:
        raise SpectrumError(f"signal bin {signal_bin} lies outside the spectrum")
    if np.argmax(power[1:]) + 1 != signal_bin:
        raise SpectrumError(f"the largest tone is not in bin {signal_bin}")
    rest = power[1:].sum() - power[signal_bin]
    if rest <= 0.0:
        raise SpectrumError("no noise or distortion in the record")
    return 10.0 * np.log10(power[signal_bin] / rest)


def write_spectrum(codes, rate_hz, path):
    _, dbfs = power_spectrum(codes)
    count = len(codes)
    with open(path, "w") as handle:
        handle.write("bin,freq_hz,power_dbfs\n")
        for index, level in enumerate(dbfs):
            handle.write(f"{index},{index * rate_hz / count:.6g},{level:.4f}\n")
