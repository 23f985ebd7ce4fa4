"""Capacitor values, accounting and ratio bounds of an extracted array"""

import tomllib
from pathlib import Path

import pytest

from quagen import capnet

CASES = Path(__file__).resolve().parent / "cases" / "capnet"
CASE = CASES / "two_caps.spice"
DESIGN_FILE = CASES / "two_caps.toml"
DESIGN = tomllib.loads(DESIGN_FILE.read_text())
UNIT_FF = 74.62


def run(capsys, netlist, design=DESIGN_FILE):
    """Exit status and printed output of the command."""
    status, message = 0, ""
    try:
        capnet.main([str(netlist), str(design)])
    except SystemExit as error:
        status, message = (1, error.code) if isinstance(error.code, str) else (error.code, "")
    output = capsys.readouterr().out + message
    print(output)
    return status, output


def edited(tmp_path, old, new):
    path = tmp_path / "case.spice"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def problems(netlist, design=DESIGN):
    devices, couplings = capnet.read(netlist)
    return capnet.check(devices, couplings, design)[2]


def array(tmp_path, caps):
    """Netlist and design of unit capacitors, each {name: (top, bottom, units, ratio error %)}.

    CA's plates couple by 1 fF a unit, and every other capacitor's by what puts its ratio the
    given percentage off its designed ratio.
    """
    units_ca = caps["CA"][2]
    total_ca = units_ca * (UNIT_FF + 1)
    lines = ["* unit capacitors, written by tests/test_capnet.py", ".subckt array"]
    design = ["[laid_out]", "unit_side_um = 7", f"unit_ff = {UNIT_FF}"]
    for index, (name, (top, bottom, units, error)) in enumerate(caps.items()):
        lines += [f"X{name}_{n} {top} {bottom} cap_cmim l=7u w=7u" for n in range(units)]
        parallel = (1 + error / 100) * units / units_ca * total_ca - units * UNIT_FF
        lines.append(f"C{index} {top} {bottom} {parallel * 1e-15:.9e}")
        design += [f"[laid_out.capacitor.{name}]", f'top = "{top}"', f'bottom = "{bottom}"', f"units = {units}",
                   f"whole = {units}", "rectangle_um = []"]
    lines.append(".ends array")
    netlist, toml = tmp_path / "array.spice", tmp_path / "array.toml"
    netlist.write_text("\n".join(lines) + "\n")
    toml.write_text("\n".join(design) + "\n")
    return netlist, toml


# values

def test_device_value_matches_hand_calculation():
    """A 7 x 7 um unit is 1.5 fF/um2 x 49 um2 + 0.04 fF/um x 28 um = 74.62 fF."""
    devices, couplings = capnet.read(CASE)
    rows, dummies, found = capnet.check(devices, couplings, DESIGN)
    rows = {row.name: row for row in rows}
    print({name: (row.device, row.parallel) for name, row in rows.items()})
    assert rows["CA"].device == pytest.approx(2 * 74.62, rel=1e-6)
    assert rows["CB"].device == pytest.approx(1.5 * 16.55 * 4.44 + 0.04 * 2 * (16.55 + 4.44), rel=1e-6)
    assert rows["CA"].parallel == pytest.approx(2.0)
    assert rows["CB"].parallel == pytest.approx(1.5)
    assert [device.name for device in dummies] == ["X3"]
    assert found == []


def test_case_passes(capsys):
    status, output = run(capsys, CASE)
    assert status == 0
    assert "capnet: PASS" in output and "dummies 1" in output


def test_foreign_couplings_in_either_node_order():
    _, couplings = capnet.read(CASE)
    found = dict(capnet.foreign(couplings, DESIGN))
    assert found == {("A_TOP", "B_BOT"): pytest.approx(0.6e-15)}
    assert dict(capnet.foreign(couplings, DESIGN, smallest=0.3e-15)) == {
        ("A_TOP", "B_BOT"): pytest.approx(0.6e-15), ("A_BOT", "B_TOP"): pytest.approx(0.4e-15)}


# accounting of every device

def test_reversed_unit_and_unit_on_the_rail_fail_naming_them(capsys):
    """One unit of CA with its plates reversed and one more from A_TOP to VSS, the case of the review."""
    status, output = run(capsys, CASES / "a_reversed_and_on_vss.spice")
    assert status != 0
    assert "line 4: X1 from A_BOT to A_TOP is CA with its plates reversed" in output
    assert "line 7: X4 from A_TOP to VSS has one plate on the dummy rail VSS" in output
    assert "CA: 1 cap_cmim of 7 x 7 um from A_TOP to A_BOT, the design has 2" in output


def test_device_on_an_unknown_net_fails(tmp_path):
    found = problems(edited(tmp_path, "X3 VSS VSS", "X3 VSS FLOAT"))
    assert found == ["line 6: X3 from VSS to FLOAT has one plate on the dummy rail VSS"]
    found = problems(edited(tmp_path, "X3 VSS VSS", "X3 FLOAT A_BOT"))
    assert found == ["line 6: X3 from FLOAT to A_BOT is no (top, bottom) pair of the design"]


def test_device_across_two_capacitors_fails(tmp_path):
    found = problems(edited(tmp_path, "X1 A_TOP A_BOT", "X1 A_TOP B_BOT"))
    assert "line 4: X1 from A_TOP to B_BOT is no (top, bottom) pair of the design" in found
    assert "CA: 1 cap_cmim of 7 x 7 um from A_TOP to A_BOT, the design has 2" in found


@pytest.mark.parametrize("whole", [1, 3])
def test_unit_count_other_than_the_design_fails(whole):
    design = {"laid_out": dict(DESIGN["laid_out"], capacitor={
        "CA": dict(DESIGN["laid_out"]["capacitor"]["CA"], whole=whole),
        "CB": DESIGN["laid_out"]["capacitor"]["CB"]})}
    assert f"CA: 2 cap_cmim of 7 x 7 um from A_TOP to A_BOT, the design has {whole}" in problems(CASE, design)


def test_rectangle_other_than_the_design_fails(tmp_path):
    found = problems(edited(tmp_path, "l=16.55u w=4.44u", "l=16.56u w=4.44u"))
    assert "CB: 1 cap_cmim of 16.56 x 4.44 um from B_TOP to B_BOT (line 5), the design has 0" in found
    assert "CB: 0 cap_cmim of 16.55 x 4.44 um from B_TOP to B_BOT, the design has 1" in found


def test_rotated_rectangle_passes(tmp_path):
    assert problems(edited(tmp_path, "l=16.55u w=4.44u", "l=4.44u w=16.55u")) == []


def test_capacitor_missing_from_the_netlist_fails():
    laid_out = DESIGN["laid_out"]
    design = {"laid_out": dict(laid_out, capacitor=dict(laid_out["capacitor"], C={
        "top": "X", "bottom": "Y", "units": 2, "whole": 2, "rectangle_um": []}))}
    found = problems(CASE, design)
    assert "C: no cap_cmim from X to Y in the netlist" in found
    assert "C: no coupling between its plates X and Y in the netlist" in found


def test_capacitors_that_share_one_net_keep_their_own_devices(tmp_path):
    """CK and CK1 of the section share their bottom plate IN, C1 and CN their top plate T1."""
    caps = {"CA": ("X1", "V1", 4, 0), "CK": ("X2", "IN", 2, 0), "CK1": ("X1", "IN", 3, 0),
            "C1": ("T1", "B1", 2, 0), "CN": ("T1", "BN", 3, 0)}
    netlist, toml = array(tmp_path, caps)
    design = tomllib.loads(toml.read_text())
    assert problems(netlist, design) == []
    design["laid_out"]["capacitor"]["CK"]["whole"] = 3
    design["laid_out"]["capacitor"]["CK1"]["whole"] = 2
    assert problems(netlist, design) == ["CK: 2 cap_cmim of 7 x 7 um from X2 to IN, the design has 3",
                                         "CK1: 3 cap_cmim of 7 x 7 um from X1 to IN, the design has 2"]


def test_pair_that_the_design_shares_is_counted_once_for_both(tmp_path):
    netlist, toml = array(tmp_path, {"CA": ("X1", "V1", 4, 0), "CP": ("T", "B", 5, 0)})
    design = tomllib.loads(toml.read_text())
    design["laid_out"]["capacitor"]["CP"].update(units=2, whole=2)
    design["laid_out"]["capacitor"]["CQ"] = {"top": "T", "bottom": "B", "units": 3, "whole": 3, "rectangle_um": []}
    devices, couplings = capnet.read(netlist)
    rows, _, found = capnet.check(devices, couplings, design)
    assert [row.name for row in rows] == ["CA", "CP+CQ"] and found == []
    design["laid_out"]["capacitor"]["CQ"]["whole"] = 4
    assert problems(netlist, design) == ["CP+CQ: 5 cap_cmim of 7 x 7 um from T to B, the design has 6"]


def test_reference_that_shares_its_plates_fails(tmp_path):
    netlist, toml = array(tmp_path, {"CA": ("X1", "V1", 4, 0), "CB": ("X2", "OUT", 2, 0)})
    design = tomllib.loads(toml.read_text())
    design["laid_out"]["capacitor"]["CA"].update(units=2, whole=2)
    design["laid_out"]["capacitor"]["CX"] = {"top": "X1", "bottom": "V1", "units": 2, "whole": 2, "rectangle_um": []}
    assert problems(netlist, design) == ["CA+CX share their plates, so CA can't be the reference of the ratios"]


# parallel parasitic

def test_missing_parallel_coupling_fails(tmp_path, capsys):
    status, output = run(capsys, edited(tmp_path, "C5 B_BOT B_TOP 1.5e-15\n", ""))
    assert status != 0
    assert "CB: no coupling between its plates B_TOP and B_BOT in the netlist" in output


@pytest.mark.parametrize("value, passes", [("0", False), ("-1e-18", False), ("1e-18", True)])
def test_parallel_coupling_must_be_above_zero(tmp_path, value, passes):
    found = problems(edited(tmp_path, "C0 A_TOP A_BOT 1.5e-15\nC1 A_BOT A_TOP 0.5e-15", f"C0 A_TOP A_BOT {value}"))
    print(value, found)
    if passes:
        assert not any("coupling" in problem for problem in found)
    else:
        assert found == [f"CA: the coupling between its plates A_TOP and A_BOT is {float(value) * 1e15:.3g} fF, "
                         "not above zero"]


# ratio bound

@pytest.mark.parametrize("error, passes", [(0.51, False), (-0.51, False), (0.49, True), (-0.49, True)])
def test_ratio_just_past_its_bound_fails(tmp_path, capsys, error, passes):
    netlist, toml = array(tmp_path, {"CA": ("X1", "V1", 4, 0), "CB": ("X2", "OUT", 6, 0), "CQ": ("TQ", "BQ", 2, error)})
    status, output = run(capsys, netlist, toml)
    assert f"worst ratio: CQ {error:+.3f} % off its designed ratio" in output
    if passes:
        assert status == 0 and "capnet: PASS" in output
    else:
        assert status != 0
        assert f"  CQ: ratio to CA {0.5 * (1 + error / 100):.5f} is {error:+.3f} % off its designed 0.50000, " \
               "beyond 0.5 %" in output
        assert "CB:" not in output.split("problems:")[1]


@pytest.mark.parametrize("order", [("CK", "C1", "CA"), ("CA", "C1", "CK")], ids=["worst first", "worst last"])
@pytest.mark.parametrize("errors", [(-0.45, 0.3), (-0.6, 0.2), (-0.7, 0.55)], ids=["in bound", "worst out", "both out"])
def test_worst_ratio_in_either_order(tmp_path, capsys, order, errors):
    caps = {"CA": ("X1", "V1", 4, 0), "CK": ("X2", "IN", 2, errors[0]), "C1": ("T1", "B1", 3, errors[1])}
    netlist, toml = array(tmp_path, {name: caps[name] for name in order})
    status, output = run(capsys, netlist, toml)
    assert f"worst ratio: CK {errors[0]:+.3f} %" in output
    named = [line.split(":")[0].strip() for line in output.split("problems:")[-1].splitlines()
             if "beyond 0.5 %" in line]
    expected = [name for name in order if name != "CA" and abs(caps[name][3]) > 0.5]
    assert named == expected
    assert (status == 0) == (not expected)


# missing and garbled input

def test_garbled_line_fails(tmp_path):
    with pytest.raises(capnet.NetlistError, match="can't read this line"):
        capnet.read(edited(tmp_path, "C4 B_TOP VSS 3e-15", "C4 B_TOP VSS three"))
    with pytest.raises(capnet.NetlistError, match="can't read this line"):
        capnet.read(edited(tmp_path, "C4 B_TOP VSS 3e-15", "C4 B_TOP VSS 3e-15e"))


def test_device_without_size_fails(tmp_path):
    with pytest.raises(capnet.NetlistError, match="without w and l"):
        capnet.read(edited(tmp_path, "X0 A_TOP A_BOT cap_cmim l=7u w=7u", "X0 A_TOP A_BOT cap_cmim l=7u"))


def test_device_with_a_multiplier_fails(tmp_path):
    with pytest.raises(capnet.NetlistError, match="other parameters than w and l"):
        capnet.read(edited(tmp_path, "X0 A_TOP A_BOT cap_cmim l=7u w=7u", "X0 A_TOP A_BOT cap_cmim l=7u w=7u m=2"))


def test_missing_and_empty_netlists_fail(tmp_path, capsys):
    with pytest.raises(capnet.NetlistError, match="can't be read"):
        capnet.read(tmp_path / "none.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(capnet.NetlistError, match="no cap_cmim"):
        capnet.read(empty)
    status, output = run(capsys, tmp_path / "none.spice")
    assert status != 0 and "can't be read" in output


def test_design_without_an_entry_fails(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text(DESIGN_FILE.read_text().replace("whole = 0\n", ""))
    status, output = run(capsys, CASE, design)
    assert status != 0 and "capacitor CB of the design has no whole" in output
    design.write_text(DESIGN_FILE.read_text().replace("capacitor.CA]", "capacitor.A]"))
    status, output = run(capsys, CASE, design)
    assert status != 0 and "the design has no capacitor CA" in output
    design.write_text(DESIGN_FILE.read_text().replace("unit_ff = 74.62\n", ""))
    status, output = run(capsys, CASE, design)
    assert status != 0 and "the design has no unit_ff under [laid_out]" in output
    status, output = run(capsys, CASE, tmp_path / "none.toml")
    assert status != 0 and "none.toml" in output
