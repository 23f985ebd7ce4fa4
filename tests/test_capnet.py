from pathlib import Path

import pytest

from quagen import capnet

CASE = Path(__file__).resolve().parent / "cases" / "capnet" / "two_caps.spice"
DESIGN = {"laid_out": {"unit_ff": 74.62, "capacitor": {
    "A": {"top": "A_TOP", "bottom": "A_BOT", "realised_units": 2},
    "B": {"top": "B_TOP", "bottom": "B_BOT", "realised_units": 1.4996}}}}


def test_device_value_matches_hand_calculation():
    """A 7 x 7 um unit is 1.5 fF/um2 x 49 um2 + 0.04 fF/um x 28 um = 74.62 fF."""
    devices, couplings = capnet.read(CASE)
    rows = {row["name"]: row for row in capnet.table(devices, couplings, DESIGN)}
    assert rows["A"]["device"] == pytest.approx(2 * 74.62, rel=1e-6)
    assert rows["B"]["device"] == pytest.approx(1.5 * 16.55 * 4.44 + 0.04 * 2 * (16.55 + 4.44), rel=1e-6)
    assert rows["A"]["parallel"] == pytest.approx(2.0)
    assert rows["B"]["parallel"] == 0


def test_foreign_couplings_in_either_node_order():
    _, couplings = capnet.read(CASE)
    found = dict(capnet.foreign(couplings, DESIGN))
    assert found == {("A_TOP", "B_BOT"): pytest.approx(0.6e-15)}
    assert dict(capnet.foreign(couplings, DESIGN, smallest=0.3e-15)) == {
        ("A_TOP", "B_BOT"): pytest.approx(0.6e-15), ("A_BOT", "B_TOP"): pytest.approx(0.4e-15)}


def test_garbled_line_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("C4 B_TOP VSS 3e-15", "C4 B_TOP VSS three"))
    with pytest.raises(capnet.NetlistError, match="can't read this line"):
        capnet.read(bad)


def test_device_without_size_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("X0 A_TOP A_BOT cap_cmim l=7u w=7u", "X0 A_TOP A_BOT cap_cmim l=7u"))
    with pytest.raises(capnet.NetlistError, match="without w and l"):
        capnet.read(bad)


def test_missing_and_empty_netlists_fail(tmp_path):
    with pytest.raises(capnet.NetlistError, match="can't be read"):
        capnet.read(tmp_path / "none.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(capnet.NetlistError, match="no cap_cmim"):
        capnet.read(empty)


def test_capacitor_missing_from_the_netlist_fails():
    devices, couplings = capnet.read(CASE)
    design = {"laid_out": {"unit_ff": 74.62, "capacitor": {"C": {"top": "X", "bottom": "Y", "realised_units": 2}}}}
    with pytest.raises(capnet.NetlistError, match="no cap_cmim from X to Y"):
        capnet.table(devices, couplings, design)
