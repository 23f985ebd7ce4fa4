import re
from pathlib import Path

import pytest

from quagen import kit, spice

ROOT = Path(__file__).resolve().parent.parent
EPSILON_0 = 8.854e-12
VDD, VIN, HOLD = 1.2, 0.2, 150e-15


def bare_device(bench):
    """Width and length in metres of the bare NMOS that a switch bench compares its cell with."""
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"^XMN a bare ck 0 sg13_lv_nmos w=([\d.]+)u l=([\d.]+)u", text, re.M)
    assert match, f"benches/{bench} has no bare NMOS XMN"
    return float(match.group(1)) * 1e-6, float(match.group(2)) * 1e-6


def model_value(name):
    """First value of a parameter in the kit's low-voltage MOS model file, which is the NMOS's."""
    path = kit.kit_file("mos_parameters")
    match = re.search(rf"\b{name}\s*=\s*'?\s*([-+]?\d+\.?\d*(?:e[-+]?\d+)?)", path.read_text(), re.I)
    assert match, f"{name} not found in {path}"
    return float(match.group(1))


def test_switch_without_dummies_matches_hand_calculation(tmp_path):
    """The NMOS switch alone, opened at 0.2 V at tt, against the textbook charge split.

    Half the channel charge Cox W Leff (VDD - Vin - Vt) goes to the hold side, and the overlap
    capacitance couples the rest of the gate swing, Vin + Vt, once the channel is gone. Cox comes
    from the model's oxide thickness and Leff from its overlap length; Vt and the overlap
    capacitance come from ngspice's operating point of the device in the on state.
    """
    width, length = bare_device("vgswitch_inject.sp")
    print(f"running the vgswitch injection bench at tt with the input at 0.2 V, bare NMOS {width * 1e6:g} um wide")
    deck = (ROOT / "benches" / "vgswitch_inject.sp").read_text()
    deck = deck.replace("vin=0.6", f"vin={VIN}").replace("../cells/", f"{ROOT}/cells/")
    simulated = spice.figures(spice.run(deck, tmp_path / "bench"))["inject_nodummy_mv"]

    print("reading Vt and the overlap capacitance from an operating point")
    probe = "\n".join([
        "* nmos switch in the on state",
        ".lib cornerMOSlv.lib mos_tt",
        f"XMN a g a 0 sg13_lv_nmos w={width * 1e6:g}u l={length * 1e6:g}u ng=1",
        f"Vg g 0 {VDD}", f"Va a 0 {VIN}",
        ".control", "op",
        "let vt = @n.xmn.nsg13_lv_nmos[vth]", "let cov = @n.xmn.nsg13_lv_nmos[cgsol]",
        'echo "vt = $&vt"', 'echo "cov = $&cov"', ".endc", ".end", ""])
    point = spice.figures(spice.run(probe, tmp_path / "op"))
    vt, cov = point["vt"], point["cov"]

    cox = 3.9 * EPSILON_0 / model_value("toxo")
    leff = length - 2 * model_value("lov")
    channel = cox * width * leff * (VDD - VIN - vt)
    hand = -(channel / 2 + cov * (VIN + vt)) / (HOLD + cov) * 1e3
    print(f"Vt {vt:.3f} V, Cox {cox * 1e3:.2f} fF/um2, Leff {leff * 1e9:.1f} nm, Cov {cov * 1e15:.3f} fF")
    print(f"channel charge {channel * 1e15:.3f} fC; hand {hand:.3f} mV, simulated {simulated:.3f} mV")
    assert 0.3 < vt < 0.7 and 0.1e-15 < cov < 2e-15
    assert simulated == pytest.approx(hand, rel=0.25)


def cell_widths(cell):
    """Width in metres of every device of a cell's schematic, by instance name."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    widths = {name: float(value) * 1e-6 for name, value in re.findall(r"^(X\w+) .* w=([\d.]+)u", text, re.M)}
    assert widths, f"cells/{cell}.spice has no device with a width"
    return widths


@pytest.mark.parametrize("bench, cell, devices", [("vgswitch_inject.sp", "vgswitch", ["XMN"]),
                                                  ("tgate_inject.sp", "tgate", ["XMN", "XMP"])])
def test_bare_devices_of_the_injection_benches_are_the_cells_switches(bench, cell, devices):
    text = (ROOT / "benches" / bench).read_text()
    for device in devices:
        match = re.search(rf"^{device} a bare .* w=([\d.]+)u", text, re.M)
        assert match, f"benches/{bench} has no bare {device}"
        assert float(match.group(1)) * 1e-6 == pytest.approx(cell_widths(cell)[device])


def test_held_vgswitch_leaks_as_its_overlap_area_times_the_tunnelling_density(tmp_path):
    """Both terminals held at 0.85 V, every gate low, ff at 85 C and 1.32 V, on the schematic.

    With the gate low the channel is off and the current tunnels through the oxide where the gate
    overlaps source and drain, so the area is each device's width times the model's overlap
    length, on both edges. The density comes from the gate current of one 10 um x 1 um NMOS in an
    operating point of its own, at the same bias. Junction leakage adds a few percent.
    """
    corner = [".lib cornerMOSlv.lib mos_ff", ".temp 85", ".option gmin=1e-18"]
    node, lov = 0.85, model_value("lov")

    print(f"reading the tunnelling density of a 10 um x 1 um NMOS with its gate at 0 V and the rest at {node} V")
    large = 10e-6
    probe = "\n".join(["* large nmos, gate low", *corner,
                       f"XM n g n 0 sg13_lv_nmos w={large * 1e6:g}u l=1u ng=1", "Vg g 0 0", f"Vn n 0 {node}",
                       ".control", "op", "let ig = i(Vg)", 'echo "gate_a = $&ig"', ".endc", ".end", ""])
    gate = spice.figures(spice.run(probe, tmp_path / "large"))["gate_a"]
    density = gate / (2 * large * lov)

    print("running the vgswitch leakage bench on the schematic")
    deck = (ROOT / "benches" / "vgswitch_leak.sp").read_text()
    edits = {".lib cornerMOSlv.lib mos_tt": "\n".join(corner[:2]), "vdd=1.2 ": "vdd=1.32 ",
             "vnode=0.6": f"vnode={node}", "../cells/": f"{ROOT}/cells/"}
    for old, new in edits.items():
        assert old in deck, f"benches/vgswitch_leak.sp no longer holds {old!r}"
        deck = deck.replace(old, new)
    simulated = spice.figures(spice.run(deck, tmp_path / "bench"))["both_low_pa"] * 1e-12

    overlap = sum(2 * width * lov for width in cell_widths("vgswitch").values())
    hand = density * overlap
    print(f"overlap length {lov * 1e9:.1f} nm, density {density:.1f} A/m2 of overlap, "
          f"overlap area {overlap * 1e12:.4f} um2")
    print(f"hand {hand * 1e12:.3f} pA, simulated {simulated * 1e12:.3f} pA")
    assert gate > 0
    assert simulated == pytest.approx(hand, rel=0.25)
