from pathlib import Path

import pytest

from foyfront.fingers import FingerError, main, merge

CASES = Path(__file__).parent / "cases" / "fingers"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line.startswith("X") and "fet" in line}


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_join():
    text, fingers, count = merge((CASES / "core.spice").read_text())
    assert (fingers, count) == (6, 4)
    joined = devices(text)["X0"]
    assert joined[1:5] == ["d", "g", "s", "b"]
    values = params(joined)
    assert values["m"] == "3" and values["mult"] == "3"
    # the flipped finger's junctions are swapped back before the mean
    assert float(values["ad"]) == pytest.approx((1 + 1 + 0.7) / 3)
    assert float(values["as"]) == pytest.approx((0.5 + 0.5 + 0.7) / 3)
    assert float(values["w"]) == 2


def test_other_width_gate_or_model_stay_apart():
    found = devices(merge((CASES / "core.spice").read_text())[0])
    assert set(found) == {"X0", "X3", "X4", "X5"}
    assert "m" not in params(found["X3"])


def test_capacitors_pass_through():
    text = merge((CASES / "core.spice").read_text())[0]
    assert "C0 d s 1.5f" in text
    assert text.count("cap_mim_m3_1") == 2


@pytest.mark.parametrize("case", ["garbled.spice", "truncated.spice", "short.spice"])
def test_bad_netlist_fails(case):
    with pytest.raises(FingerError):
        merge((CASES / case).read_text())


def test_cli_fails_on_missing_file(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
