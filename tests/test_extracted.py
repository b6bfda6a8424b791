from pathlib import Path

import pytest

from foyfront.extracted import (EXCLUDED, ExtractedError, control_coupling, coupling, differential_coupling,
                                differential_pairs, differentials, imbalance, main, mirror, read_capacitors,
                                summing_coupling)
from foyfront.units import spice_number

CASES = Path(__file__).parent / "cases" / "extracted"


def ff(value):
    """Femtofarads, so that pytest.approx compares relative to the value."""
    return value * 1e15


def test_every_piece_of_a_net_counts():
    pairs = read_capacitors(CASES / "core.spice", "mdac1_core")
    # 0.1 f on the main names, 0.2 f between pieces, 0.05 f from amp1p
    assert ff(coupling(pairs, "s1p", ["out1p", "amp1p"])) == pytest.approx(0.35)
    # the other subcircuit's 9 f and the cross-side 1 f are not own outputs
    assert ff(coupling(pairs, "s1n", ["out1n", "amp1n"])) == pytest.approx(0.45)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_side_in_both_orders(tmp_path, swap):
    text = (CASES / "core.spice").read_text()
    if swap:
        text = text.replace("s1p", "TMP").replace("s1n", "s1p").replace("TMP", "s1n")
        text = text.replace("out1p", "TMP").replace("out1n", "out1p").replace("TMP", "out1n")
        text = text.replace("amp1p", "TMP").replace("amp1n", "amp1p").replace("TMP", "amp1n")
    path = tmp_path / "core.spice"
    path.write_text(text)
    assert ff(summing_coupling(read_capacitors(path, "mdac1_core"))) == pytest.approx(0.45)


def test_cli_prints_femtofarads(capsys):
    assert main([str(CASES / "charge_nets.spice")]) == 0
    out = capsys.readouterr().out
    assert "summing_coupling_ff = 0.1000" in out
    assert "pn_imbalance_ff = 0.7000" in out
    # its bank top plates couple crossed, 2 f each way
    assert "differential_coupling_ff = 2.0000" in out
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
    assert ff(imbalance(pairs)) == pytest.approx(0.7)
    assert ff(control_coupling(pairs)) == pytest.approx(1.2)


def test_differential_known_answer():
    pairs = read_capacitors(CASES / "differential.spice", "mdac1_core")
    _, charge, other, value = differentials(pairs)[0]
    # (0.518 - 1.445 - 1.218 + 0.472) / 2, the excluded 86, 43, 20, 8.5 and 5 f left out
    assert (charge, other) == (("bka_tp", "bka_tn"), ("bkb_dp", "bkb_dn"))
    assert ff(value) == pytest.approx(-0.8365)
    assert ff(differential_coupling(pairs)) == pytest.approx(0.8365)
    small = [row for row in differentials(pairs) if row[2] == ("out2p", "out2n")]
    assert [ff(row[3]) for row in small if row[1] == ("hbp", "hbn")] == [pytest.approx(0.05)]


def test_crossed_coupling_fails_only_the_differential_row():
    pairs = read_capacitors(CASES / "crossed.spice", "mdac1_core")
    # the balance row compares each coupling with its mirror and sees nothing
    assert ff(imbalance(pairs)) == pytest.approx(0.0, abs=1e-6)
    assert ff(imbalance(pairs)) <= 0.5
    assert ff(differential_coupling(pairs)) == pytest.approx(0.6)
    assert ff(differential_coupling(pairs)) > 0.25


@pytest.mark.parametrize("swap", [False, True])
def test_worst_differential_in_both_orders(tmp_path, swap):
    text = (CASES / "two_couplings.spice").read_text()
    if swap:
        text = text.replace("hap bkb_tp 0.3f", "hap bkb_tp 0.4f").replace("bka_tn bkb_dp 0.4f", "bka_tn bkb_dp 0.3f")
    path = tmp_path / "two.spice"
    path.write_text(text)
    _, charge, other, value = differentials(read_capacitors(path, "mdac1_core"))[0]
    # a coupling between two charge pairs is listed under both
    if swap:
        assert {charge, other} == {("hap", "han"), ("bkb_tp", "bkb_tn")}
        assert ff(value) == pytest.approx(0.2)
    else:
        assert (charge, other) == (("bka_tp", "bka_tn"), ("bkb_dp", "bkb_dn"))
        assert ff(value) == pytest.approx(-0.2)


def test_pair_names():
    nets = {"selpb", "selnb", "xaz1p_m", "xaz1n_m", "xota_refp", "xota_refn", "preb", "vinp", "vinn", "amp1p"}
    assert differential_pairs(nets) == [("selpb", "selnb"), ("vinp", "vinn"), ("xaz1p_m", "xaz1n_m")]


def test_every_exclusion_has_a_reason():
    for charge, others in EXCLUDED.items():
        assert charge[0].endswith("p") and charge[1].endswith("n")
        for other, reason in others.items():
            assert len(reason.split()) >= 3, (charge, other)


def test_differential_needs_every_charge_net():
    pairs = read_capacitors(CASES / "no_bank_b.spice", "mdac1_core")
    with pytest.raises(ExtractedError):
        differentials(pairs)


@pytest.mark.parametrize("case", ["garbled.spice", "truncated.spice", "cut.spice"])
def test_cli_fails_on_a_bad_netlist(case, capsys):
    assert main([str(CASES / case)]) == 1
    assert "differential_coupling_ff" not in capsys.readouterr().out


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
    assert spice_number(text) == pytest.approx(value, rel=1e-9, abs=0)
