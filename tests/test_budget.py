import math

import pytest

from foyfront import budget
from foyfront.budget import BudgetError
from foyfront.ramp import Step


def ramp(error):
    """A 24-step ramp across the three stage-1 segments, with error(vin) in mV at each step."""
    steps = []
    for index in range(24):
        vin = -0.5875 + index * 0.05
        d1 = -1 if vin < -0.15 else (1 if vin > 0.15 else 0)
        steps.append(Step(index=index, vin=vin, vref=0.6, d1=d1, d2=0, coarse=0, bank="AB"[index % 2],
                          residue=0.0, ideal_residue=0.0, error_mv=error(vin, d1), code=0, ideal_code=0))
    return steps


def test_shares_of_two_effects():
    # gain: 0.1% of the input; offset: 0.05 mV; together they make the whole error
    full = ramp(lambda vin, d1: 1e-3 * 1e3 * vin + 0.05)
    without = {"ota1_gain": ramp(lambda vin, d1: 0.05), "offset": ramp(lambda vin, d1: 1e-3 * 1e3 * vin)}
    found = budget.shares(full, without)
    assert found["index"] == 23
    assert found["total"]["error_mv"] == pytest.approx(0.5625 + 0.05)
    assert found["shares"]["ota1_gain"]["error_mv"] == pytest.approx(0.5625)
    assert found["shares"]["offset"]["error_mv"] == pytest.approx(0.05)
    assert found["left"]["error_mv"] == pytest.approx(0.0, abs=1e-12)
    # 0.1% of the input is a slope of 0.1% on every segment
    for segment in ("low", "middle", "high"):
        assert found["shares"]["ota1_gain"][f"slope_{segment}"] == pytest.approx(0.1)
        assert found["shares"]["offset"][f"slope_{segment}"] == pytest.approx(0.0, abs=1e-12)


def test_what_no_effect_carries_is_left_over():
    full = ramp(lambda vin, d1: 2e-3 * 1e3 * vin)
    found = budget.shares(full, {"ota1_gain": ramp(lambda vin, d1: 1e-3 * 1e3 * vin)})
    assert found["left"]["error_mv"] == pytest.approx(found["shares"]["ota1_gain"]["error_mv"])
    assert found["left"]["slope_high"] == pytest.approx(0.1)


def test_worst_step_is_signed_and_picked_either_way():
    negative = ramp(lambda vin, d1: -0.3 if abs(vin - 0.0125) < 1e-9 else 0.1)
    assert budget.worst_step(negative) == (12, pytest.approx(-0.3))
    positive = ramp(lambda vin, d1: 0.3 if abs(vin - 0.0125) < 1e-9 else -0.1)
    assert budget.worst_step(positive) == (12, pytest.approx(0.3))
    first = ramp(lambda vin, d1: 0.3 if abs(vin + 0.5875) < 1e-9 else (-0.2 if abs(vin - 0.5625) < 1e-9 else 0))
    assert budget.worst_step(first) == (0, pytest.approx(0.3))
    last = ramp(lambda vin, d1: 0.2 if abs(vin + 0.5875) < 1e-9 else (-0.3 if abs(vin - 0.5625) < 1e-9 else 0))
    assert budget.worst_step(last) == (23, pytest.approx(-0.3))


def test_error_that_is_not_a_number_fails():
    with pytest.raises(BudgetError):
        budget.worst_step(ramp(lambda vin, d1: math.nan if d1 == 0 else 0.0))


def test_short_run_fails():
    with pytest.raises(BudgetError):
        budget.shares(ramp(lambda vin, d1: 0.0), {"offset": ramp(lambda vin, d1: 0.0)[:20]})


def test_switching_off_gives_ideal_values():
    parameters = {"s1_gain": 5000.0, "s1_tau_ns": 5.0, "s1_tail": 3e-4, "s2_tau_ns": 4.0, "s2_tail": 1e-4,
                  "s1_ratio_in_a": 1e-4, "s2_transfer_b": 2e-4, "s1_beta": 0.27}
    assert budget.switched_off(parameters, "ota1_gain")["s1_gain"] == 1e12
    settled = budget.switched_off(parameters, "settling")
    assert settled["s1_tau_ns"] == settled["s1_tail"] == settled["s2_tau_ns"] == 0.0
    assert settled["s1_gain"] == 5000.0 and settled["s1_beta"] == 0.27
    ratio = budget.switched_off(parameters, "ratio")
    assert ratio["s1_ratio_in_a"] == ratio["s2_transfer_b"] == 0.0
    with pytest.raises(BudgetError):
        budget.switched_off(parameters, "injection")
