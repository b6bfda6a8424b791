from pathlib import Path

import pytest

from foyfront.extracted import ExtractedError, coupling, main, read_capacitors, summing_coupling
from foyfront.units import spice_number

CASES = Path(__file__).parent / "cases" / "extracted"


def test_every_piece_of_a_net_counts():
    pairs = read_capacitors(CASES / "core.spice", "mdac1_core")
    # 0.1 f on the main names, 0.2 f between pieces, 0.05 f from amp1p
    assert coupling(pairs, "s1p", ["out1p", "amp1p"]) == pytest.approx(0.35e-15)
    # the other subcircuit's 9 f and the cross-side 1 f are not own outputs
    assert coupling(pairs, "s1n", ["out1n", "amp1n"]) == pytest.approx(0.45e-15)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_side_in_both_orders(tmp_path, swap):
    text = (CASES / "core.spice").read_text()
    if swap:
        text = text.replace("s1p", "TMP").replace("s1n", "s1p").replace("TMP", "s1n")
        text = text.replace("out1p", "TMP").replace("out1n", "out1p").replace("TMP", "out1n")
        text = text.replace("amp1p", "TMP").replace("amp1n", "amp1p").replace("TMP", "amp1n")
    path = tmp_path / "core.spice"
    path.write_text(text)
    assert summing_coupling(read_capacitors(path, "mdac1_core")) == pytest.approx(0.45e-15)


def test_cli_prints_femtofarads(capsys):
    assert main([str(CASES / "core.spice")]) == 0
    out = capsys.readouterr().out
    assert "summing_coupling_ff = 0.4500" in out


@pytest.mark.parametrize("case", ["garbled.spice", "truncated.spice", "cut.spice", "absent.spice"])
def test_bad_netlist_fails(case):
    with pytest.raises(ExtractedError):
        read_capacitors(CASES / case, "mdac1_core")


def test_wrong_cell_fails():
    with pytest.raises(ExtractedError):
        read_capacitors(CASES / "core.spice", "mdac2")


def test_cli_fails_without_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([]) == 1


@pytest.mark.parametrize("text,value", [("4.7f", 4.7e-15), ("1e-15", 1e-15), ("2.2meg", 2.2e6),
                                        ("3m", 3e-3), ("0.5pF", 0.5e-12), ("-1.5u", -1.5e-6)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)
