"""INL and DNL of a 10-bit converter from the code density of a slow ramp."""

import numpy as np

CODES = 1024


class LinearityError(ValueError):
    pass


def code_density(codes):
    """DNL and INL in LSB for codes 1 to 1022.

    A linear ramp that runs past both ends of the range hits each code in
    proportion to its width. The end codes take the overrange and are left
    out. INL is the running sum of DNL, with a straight line through its end
    points taken off."""
    values = np.asarray(codes)
    if values.ndim != 1 or len(values) == 0:
        raise LinearityError("no codes")
    if np.any((values < 0) | (values >= CODES)):
        raise LinearityError("a code lies outside 0 to 1023")
    hits = np.bincount(values.astype(int), minlength=CODES).astype(float)
    inner = hits[1:CODES - 1]
    if hits[0] == 0 or hits[CODES - 1] == 0:
        raise LinearityError("the ramp does not reach both ends of the range")
    if inner.mean() < 4:
        raise LinearityError(f"only {inner.mean():.1f} hits a code; the ramp is too fast")
    dnl = inner / inner.mean() - 1.0
    # transition k sits at the sum of the widths below it, so INL runs over the codes' upper edges
    edges = np.cumsum(dnl)
    line = np.linspace(edges[0], edges[-1], len(edges))
    inl = edges - line
    return np.arange(1, CODES - 1), dnl, inl


def write_linearity(codes, dnl, inl, path):
    with open(path, "w") as handle:
        handle.write("code,dnl_lsb,inl_lsb\n")
        for code, step, level in zip(codes, dnl, inl):
            handle.write(f"{code},{step:.4f},{level:.4f}\n")
