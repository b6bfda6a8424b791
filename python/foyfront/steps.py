"""Full-scale steps and over-range conversions for the steps bench."""

# Differential input of each kept conversion (V). Full scale is +-0.6 V and
# the stage-1 thresholds are +-0.15 V. Conversions 0 to 6 take every D1
# transition once and 11 to 17 take them again on the other bank, with the
# +0.50 V conversion between them shifting the parity. Each over-range
# conversion (+-0.9 V) is followed by an in-range one of the opposite digit,
# once on each bank. In-range inputs sit near the ends of their segments,
# where the stage-1 residue is largest.
PATTERN = (
    0.55, -0.55, 0.57, 0.10, -0.56, -0.10, 0.54,
    0.90, -0.55, -0.90, 0.56,
    0.50, -0.57, 0.55, 0.12, -0.54, -0.12, 0.56,
    -0.90, 0.55, 0.90, -0.56,
)
FULL_SCALE_V = 0.6
OVER_RANGE_V = 0.9


def in_range(vin):
    return abs(vin) <= FULL_SCALE_V
