from pathlib import Path

import pytest

from foyfront.extracted import (ExtractedError, control_coupling, coupling, imbalance, main, mirror,
                                read_capacitors, summing_coupling)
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
    assert main([str(CASES / "charge_nets.spice")]) == 0
    out = capsys.readouterr().out
    assert "summing_coupling_ff = 0.1000" in out
    assert "pn_imbalance_ff = 0.7000" in out
    assert "control_coupling_ff = 1.2000" in out


def test_cli_fails_without_charge_nets(capsys):
    # the small core has no stage-2 or bank nets to compare
    assert main([str(CASES / "core.spice")]) == 1


def test_mirror_names():
    nets = {"s1p", "s1n", "bka_tp", "bka_tn", "xaz1p_m", "xaz1n_m", "selp", "seln", "vinp", "vinn"}
    assert mirror("bka_tp", nets) == "bka_tn"
    assert mirror("xaz1n_m", nets) == "xaz1p_m"
    assert mirror("selp", nets) == "selp"
    assert mirror("vinn", nets) == "vinp"


@pytest.mark.parametrize("swap", [False, True])
def test_imbalance_in_both_orders(tmp_path, swap):
    text = (CASES / "charge_nets.spice").read_text()
    if swap:
        text = text.replace("C3 s2p phi1e 1.2f", "C3 s2p phi1e 0.5f").replace("C4 s2n phi1e 0.5f", "C4 s2n phi1e 1.2f")
    path = tmp_path / "nets.spice"
    path.write_text(text)
    pairs = read_capacitors(path, "mdac1_core")
    assert imbalance(pairs) == pytest.approx(0.7e-15)
    assert control_coupling(pairs) == pytest.approx(1.2e-15)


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
