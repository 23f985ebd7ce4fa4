import re
from pathlib import Path

import klayout.db as db
import pytest

from quagen import kit
from quagen.geometry import read_top
from quagen.primitives import tgate

ROOT = Path(__file__).resolve().parent.parent


def schematic_ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    assert match, f"cells/{cell}.spice has no .subckt {cell}"
    return match.group(1).split()


@pytest.mark.parametrize("cell", ["tgate", "vgswitch", "ota"])
def test_every_port_is_labelled_on_metal_in_the_top_cell(cell):
    layout, top = read_top(ROOT / "build" / "gds" / f"{cell}.gds")
    labels = set()
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        pins = db.Region(top.shapes(kit.layer(layout, f"{metal}.pin")))
        for shape in top.shapes(kit.layer(layout, f"{metal}.text")).each():
            if shape.is_text() and pins.interacting(db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))).count():
                labels.add(shape.text.string)
    assert labels == set(schematic_ports(cell))


@pytest.mark.parametrize("cell, devices", [("tgate", 6), ("vgswitch", 3)])
def test_dummies_are_half_the_switch(cell, devices):
    layout, top = read_top(ROOT / "build" / "gds" / f"{cell}.gds")
    activ, poly = (db.Region(top.begin_shapes_rec(kit.layer(layout, key))) for key in ("Activ.drawing", "GatPoly.drawing"))
    gates = (activ & poly).merged()
    widths = sorted(gate.bbox().height() for gate in gates.each())
    assert len(widths) == devices
    main = max(widths)
    assert widths.count(main) == devices // 3 and widths.count(main // 2) == 2 * devices // 3


def test_narrowest_switch_has_dummies_at_the_activ_width_rule():
    least = kit.rule("Act_a")
    print(f"Act_a is {least} um, so the narrowest switch is {2 * least:.2f} um")
    assert tgate.dummy_width(2 * least) == pytest.approx(least)
    with pytest.raises(ValueError, match="under the kit's least width"):
        tgate.dummy_width(2 * least - 0.01)


@pytest.mark.parametrize("width", [0.305, 0.5005, float("nan")])
def test_switch_width_off_the_dummy_grid_fails(width):
    with pytest.raises(ValueError):
        tgate.dummy_width(width)


@pytest.mark.parametrize("cell", ["tgate", "vgswitch"])
def test_built_switches_keep_the_rule_table_widths(cell):
    layout, top = read_top(ROOT / "build" / "gds" / f"{cell}.gds")
    activ, poly = (db.Region(top.begin_shapes_rec(kit.layer(layout, key))) for key in ("Activ.drawing", "GatPoly.drawing"))
    gates = list((activ & poly).merged().each())
    widths = sorted(gate.bbox().height() * layout.dbu for gate in gates)
    lengths = {gate.bbox().width() * layout.dbu for gate in gates}
    print(f"{cell}: gate widths {widths} um, lengths {sorted(lengths)} um")
    assert min(widths) >= kit.rule("Act_a") - 1e-9
    assert max(widths) >= 2 * kit.rule("Act_a") - 1e-9
    assert min(lengths) >= kit.rule("Gat_a") - 1e-9


@pytest.mark.parametrize("pmos", [False, True])
@pytest.mark.parametrize("width", [0.3, 0.5, 1.0])
def test_switch_rows_keep_spacing_and_join_every_terminal(width, pmos):
    """Narrow dummies get wider diffusion under their contacts, which the row must make room for."""
    layout = kit.new_layout()
    made = tgate.switch(layout, "probe", width=width, pmos=pmos)
    layout.cell(made.cell.cell_index()).flatten(-1, True)

    def shapes(key):
        return db.Region(made.cell.shapes(kit.layer(layout, key))).merged()

    activ, poly = shapes("Activ.drawing"), shapes("GatPoly.drawing")
    for key, rule in (("Activ.drawing", "Act_b"), ("Metal1.drawing", "M1_b"), ("Metal2.drawing", "Mn_b"),
                      ("Metal3.drawing", "Mn_b")):
        too_near = shapes(key).space_check(kit.rule_dbu(rule))
        print(f"{width} um {'tgate' if pmos else 'vgswitch'}: {too_near.count()} {key} spaces under {rule}")
        assert too_near.is_empty(), f"{key} closer than {rule} at {[str(pair.first.bbox()) for pair in too_near.each()][:3]}"

    # every device terminal on one of the two bridges of its row
    devices = activ.interacting(poly)
    bridges = shapes("Metal1.drawing").interacting(devices)
    print(f"  {devices.count()} device diffusions, {bridges.count()} Metal1 pieces on them")
    assert bridges.count() == (4 if pmos else 2)
