import re
from pathlib import Path

import klayout.db as db
import pytest

from quagen import kit
from quagen.geometry import read_top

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
