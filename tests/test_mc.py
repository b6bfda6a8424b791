import pytest

from foyfront.mc import McError, collect, report, statistics

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "mc"


def test_known_statistics():
    # worst |error| per seed: 0.4, 0.8, 0.6; the nominal run beside them is not a sample
    samples = collect(CASES / "run")
    assert [s.seed for s in samples] == [1, 2, 3]
    stats = statistics(samples)
    assert stats["worst_mv"] == pytest.approx(0.8)
    assert stats["worst_seed"] == 2
    assert stats["mean_mv"] == pytest.approx(0.6)
    assert stats["sigma_mv"] == pytest.approx(0.2)


def test_code_error_is_a_miss_within_the_limit():
    samples = collect(CASES / "run")
    assert [s.code_errors for s in samples] == [0, 0, 1]
    _, text = report(samples, 1.2, "run")
    assert "Seeds that miss the limit: 3." in text


def test_limit_misses_listed():
    _, text = report(collect(CASES / "run"), 0.5, "run")
    assert "Seeds that miss the limit: 2, 3." in text


@pytest.mark.parametrize("order", [(0.3, 0.9), (0.9, 0.3)])
def test_worst_in_both_orders(order):
    from foyfront.mc import Sample
    samples = [Sample(1, order[0], 0), Sample(2, order[1], 0)]
    assert statistics(samples)["worst_mv"] == pytest.approx(0.9)


@pytest.mark.parametrize("case", ["garbled", "truncated", "missing", "absent"])
def test_bad_input_fails(case):
    with pytest.raises(McError):
        collect(CASES / case)
