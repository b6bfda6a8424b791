from pathlib import Path

import pytest

from foyfront import capacitors
from foyfront.capacitors import CapacitorError

CASE = Path(__file__).parent / "cases" / "model" / "capacitors.spice"


def test_known_ratios():
    # units of 1 pF; the case's comment lists the wiring that moves each ratio
    ratios = capacitors.cell_ratios(CASE, 1.0)
    a, b = ratios["a"], ratios["b"]
    # half a: 2000 fF + 10 fF on p, less the crossing of 2 fF, over two sides
    assert a["farads"]["cs1_a"] == pytest.approx(2004e-15)
    assert a["farads"]["stage1_output"] == pytest.approx(2002e-15)
    assert a["s1_ratio_in"] == pytest.approx(4004 / 4004 - 1, abs=1e-12)
    assert a["s1_ratio_dac"] == pytest.approx(2004 / 2002 - 1)
    assert b["s1_ratio_in"] == pytest.approx(4004 / 4000 - 1)
    assert b["s1_ratio_dac"] == pytest.approx(2004 / 2000 - 1)
    # stage 2: 3 fF from s2p to out2p on both banks, 5 fF from bank B's top to dac2p
    assert a["s2_ratio"] == pytest.approx(1000 / 1001.5 - 1)
    assert a["s2_transfer"] == pytest.approx(2000 / 2001.5 - 1)
    assert b["s2_ratio"] == pytest.approx(1002.5 / 1001.5 - 1)
    assert b["s2_transfer"] == pytest.approx(2000 / 2004 - 1)


def test_unit_scales_the_mim_devices():
    small = capacitors.cell_ratios(CASE, 0.5)
    # the 10 fF of wiring on half a counts twice as much against half-size units
    assert small["b"]["s1_ratio_dac"] == pytest.approx(1004 / 1000 - 1)


def test_cut_netlist_fails(tmp_path):
    text = CASE.read_text()
    cut = tmp_path / "cut.spice"
    cut.write_text(text[: text.index(".ends mdac1_core")])
    with pytest.raises(CapacitorError):
        capacitors.cell_ratios(cut, 1.0)


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("Cw1 s1p hap 10f", "Cw1 s1p hap 10q"))
    with pytest.raises(CapacitorError):
        capacitors.cell_ratios(garbled, 1.0)


def test_missing_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(CASE.read_text().replace("mdac2", "stage2"))
    with pytest.raises(CapacitorError):
        capacitors.cell_ratios(other, 1.0)


def test_missing_bank_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(CASE.read_text().replace("Xbkb bkb_tp", "Xbkc bkc_tp").replace("bkb_", "bkc_"))
    with pytest.raises(CapacitorError):
        capacitors.cell_ratios(other, 1.0)
