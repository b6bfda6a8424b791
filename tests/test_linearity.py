import numpy as np
import pytest

from foyfront.linearity import LinearityError, code_density


def quantise(levels, edges):
    """Codes of the input levels for transitions at edges (in LSB, 1023 of them)."""
    return np.searchsorted(edges, levels, side="right")


def ramp(hits=32, margin=2.0):
    return np.linspace(-margin, 1024 + margin, int((1024 + 2 * margin) * hits))


def test_ideal_converter():
    edges = np.arange(1, 1024, dtype=float)
    _, dnl, inl = code_density(quantise(ramp(), edges))
    assert np.max(np.abs(dnl)) < 0.05
    assert np.max(np.abs(inl)) < 0.05


def test_known_wide_and_narrow_codes():
    # code 300 is 1.5 LSB wide and code 301 0.5 LSB, from a transition moved by half an LSB
    edges = np.arange(1, 1024, dtype=float)
    edges[300] += 0.5
    codes, dnl, inl = code_density(quantise(ramp(), edges))
    assert dnl[codes == 300][0] == pytest.approx(0.5, abs=0.05)
    assert dnl[codes == 301][0] == pytest.approx(-0.5, abs=0.05)
    assert inl[codes == 300][0] == pytest.approx(0.5, abs=0.05)
    assert abs(inl[codes == 302][0]) < 0.05


def test_gain_error_is_not_inl():
    # a straight transfer 1% short bends nothing
    edges = np.arange(1, 1024, dtype=float) * 1.01
    _, dnl, inl = code_density(quantise(ramp(margin=15), edges))
    assert np.max(np.abs(inl)) < 0.06


def test_bow_shows_as_inl():
    position = np.arange(1, 1024, dtype=float)
    edges = position + 2.0 * (position / 1024) * (1 - position / 1024) * 4
    _, _, inl = code_density(quantise(ramp(), edges))
    assert np.max(np.abs(inl)) == pytest.approx(2.0, abs=0.1)


def test_ramp_short_of_the_ends_fails():
    edges = np.arange(1, 1024, dtype=float)
    with pytest.raises(LinearityError):
        code_density(quantise(np.linspace(10, 1000, 40000), edges))


def test_too_few_hits_fails():
    edges = np.arange(1, 1024, dtype=float)
    with pytest.raises(LinearityError):
        code_density(quantise(ramp(hits=2), edges))


@pytest.mark.parametrize("codes", [np.array([]), np.array([0, 1024, 5])])
def test_bad_codes_fail(codes):
    with pytest.raises(LinearityError):
        code_density(codes)
