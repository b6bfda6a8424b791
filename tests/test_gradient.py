from pathlib import Path

import pytest

from foyfront.gradient import GradientError, apply, fit, main, offsets, read_array, read_steps, report, summary

CASES = Path(__file__).parent / "cases" / "gradient"


def test_array_from_a_layout_script():
    array = read_array(CASES / "array.py")
    assert array[0][1] == ("bka_tp", "bka_fp")
    assert array[1][6] == ("bka_tn", "bka_fn")
    assert array[1][0] == ("s1p", "hbp")


@pytest.mark.parametrize("case", ["short_array.py", "units.spice", "absent.py"])
def test_array_that_is_not_two_rows_of_eight_fails(case):
    with pytest.raises(GradientError):
        read_array(CASES / case)


def test_linear_and_bowl_known_answers():
    array = read_array(CASES / "array.py")
    linear, bowl = offsets(array, "linear"), offsets(array, "bowl")
    # 0.1% a row and a column about the centre, (row 0.5, column 3.5)
    assert linear[0, 0] == pytest.approx(-0.004)
    assert linear[1, 7] == pytest.approx(0.004)
    assert linear[1, 2] == pytest.approx(-0.001)
    # 0.1% times the squared distance, less its mean of 5.5
    assert bowl[0, 0] == pytest.approx(0.007)
    assert bowl[1, 4] == pytest.approx(-0.005)
    assert sum(bowl.values()) == pytest.approx(0.0, abs=1e-12)
    assert offsets(array, "none")[0, 3] == 0.0


def widths(text):
    return [float(line.split("w=")[1]) for line in text.splitlines() if line.startswith("X")]


def test_apply_scales_each_unit_by_its_place():
    array = read_array(CASES / "array.py")
    text = apply((CASES / "units.spice").read_text(), array, offsets(array, "linear"))
    found = widths(text)
    # X9 is bank A's f unit at row 0, column 1; X11 its mirror at row 1, column 6
    assert found[8] == pytest.approx(22 * (1 - 0.003))
    assert found[10] == pytest.approx(22 * (1 + 0.003))
    # the two hap units in parallel, at (0, 0) and (1, 3)
    assert sorted(found[:2]) == [pytest.approx(22 * 0.996), pytest.approx(22.0)]
    # the dummy, the small MIM and the wiring capacitor stay
    assert found[16:] == [22, 8.7]
    assert "C1 bka_tp bka_fp 43f" in text


def test_apply_fails_on_a_missing_unit():
    array = read_array(CASES / "array.py")
    text = (CASES / "units.spice").read_text().replace("X16 bkb_tn bkb_dn", "X16 bkb_tn vss")
    with pytest.raises(GradientError):
        apply(text, array, offsets(array, "bowl"))


def test_apply_fails_on_a_unit_too_many():
    array = read_array(CASES / "array.py")
    text = (CASES / "units.spice").read_text().replace("X17 vss vss", "X17 s1p hap")
    with pytest.raises(GradientError):
        apply(text, array, offsets(array, "bowl"))


def test_apply_fails_on_a_unit_of_another_size():
    array = read_array(CASES / "array.py")
    text = (CASES / "units.spice").read_text().replace("X3 s1p hbp sky130_fd_pr__cap_mim_m3_1 l=22 w=22",
                                                       "X3 s1p hbp sky130_fd_pr__cap_mim_m3_1 l=22 w=19.2")
    with pytest.raises(GradientError):
        apply(text, array, offsets(array, "bowl"))


def test_fit_known_answer():
    banks = fit(read_steps(CASES / "steps.csv"))
    assert banks["A"]["gain"] == pytest.approx(2e-3, rel=1e-3)
    assert banks["B"]["gain"] == pytest.approx(-1e-3, rel=1e-3)
    assert banks["A"]["dac2_mv"] == pytest.approx(0.05, rel=1e-3)
    assert banks["B"]["dac2_mv"] == pytest.approx(-0.02, rel=1e-3)
    assert banks["A"]["offset_mv"] == pytest.approx(0.01, abs=1e-5)


def test_gain_difference_follows_the_banks():
    steps = read_steps(CASES / "steps.csv")
    assert summary(steps)["gain_difference"] == pytest.approx(3e-3, rel=1e-3)
    for step in steps:
        step["bank"] = "B" if step["bank"] == "A" else "A"
    assert summary(steps)["gain_difference"] == pytest.approx(-3e-3, rel=1e-3)


def test_code_errors_count_steps_more_than_one_code_off():
    steps = read_steps(CASES / "steps.csv")
    steps[3]["code_error"] = 1
    steps[5]["code_error"] = 2
    steps[9]["code_error"] = 4
    assert summary(steps)["code_errors"] == 2


@pytest.mark.parametrize("first", [-0.4, -0.1])
def test_worst_error_in_both_orders(first):
    steps = read_steps(CASES / "steps.csv")
    steps[0]["error"] = first
    steps[18]["error"] = 0.25
    assert summary(steps)["worst_mv"] == pytest.approx(max(abs(first), 0.25))


@pytest.mark.parametrize("case", ["steps_short.csv", "steps_bank.csv", "steps_garbled.csv", "steps_cut.csv",
                                  "absent.csv"])
def test_bad_steps_fail(case):
    with pytest.raises(GradientError):
        fit(read_steps(CASES / case))


def test_report_needs_the_run_without_gradient():
    values = summary(read_steps(CASES / "steps.csv"))
    assert "| new | linear | 0.280 | 0 | 2000, -1000 | 3000 | 0 |" in report({("new", "none"): values,
                                                                         ("new", "linear"): values}, "")
    with pytest.raises(GradientError):
        report({("new", "linear"): values}, "")


def test_cli_fails_on_a_bad_run(capsys):
    assert main(["report", f"new:none:{CASES / 'steps_garbled.csv'}"]) == 1
    assert "gradient:" in capsys.readouterr().err
