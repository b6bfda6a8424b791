"""SPICE numbers with their scale suffixes."""

import math
import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^(?P<mantissa>[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?)(?P<suffix>meg|[tgkmunpfa])?(f|v|a|s|h|hz|ohm)?$")


class UnitError(ValueError):
    pass


def spice_number(text):
    """Value of a SPICE number such as 4.7f, 1e-15 or 2.2meg; a unit after the suffix is ignored."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise UnitError(f"not a number: {text!r}")
    value = float(match["mantissa"]) * SCALE[match["suffix"] or ""]
    if not math.isfinite(value):
        raise UnitError(f"not a finite number: {text!r}")
    return value
