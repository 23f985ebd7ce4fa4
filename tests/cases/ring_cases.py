"""Small layouts for the ring check, drawn at test time"""

import klayout.db as db

from quagen import kit
from quagen.draw import Canvas
from quagen.primitives import guard


def _gate(canvas, x, y, pmos=False):
    """One bare gate: Activ crossed by GatPoly, with pSD and an N-well for a PMOS."""
    canvas.box("Activ.drawing", x, y, x + 810, y + 1000)
    canvas.box("GatPoly.drawing", x + 340, y - 180, x + 470, y + 1180)
    if pmos:
        canvas.box("pSD.drawing", x - 180, y - 300, x + 990, y + 1300)
        canvas.box("NWell.drawing", x - 310, y - 310, x + 1120, y + 1310)
    return db.Box(x - 180, y - 300, x + 990, y + 1300) if pmos else db.Box(x, y - 180, x + 810, y + 1180)


CUT_LAYERS = ("Activ.drawing", "Metal1.drawing", "pSD.drawing", "Cont.drawing")


def build(folder, name, gap=None, drop_ring=False, stray=False, pmos=False, order=("good", "good"),
          cut_layers=CUT_LAYERS):
    """Write NAME.gds and NAME.rings.json with two gates of one kind, each in its own ring.

    gap: width in database units of a cut across the second ring's band (the first ring's when
    order puts the broken ring first), through cut_layers. drop_ring: record the second ring but draw none of it.
    stray: one more gate of the same kind outside every ring.
    """
    layout = kit.new_layout()
    top = layout.create_cell(name)
    canvas = Canvas(top)
    kind = "ntap" if pmos else "ptap"
    rings = []
    for index, state in enumerate(order):
        x = index * 8000
        box = _gate(canvas, x, 0, pmos)
        if drop_ring and state == "broken":
            scratch = layout.create_cell("scratch")
            rings.append(guard.ring(scratch, kind, box, "VSS", ["g"]))
            layout.delete_cell(scratch.cell_index())
            continue
        made = guard.ring(top, kind, box, "VSS", ["g"])
        rings.append(made)
        if gap and state == "broken":
            cut = db.Region(db.Box(x + 400, made.outer[3] - 2000, x + 400 + gap, made.outer[3] + 2000))
            for key in cut_layers:
                layer = kit.layer(layout, key)
                kept = db.Region(top.shapes(layer)) - cut
                top.shapes(layer).clear()
                top.shapes(layer).insert(kept)
    if stray:
        _gate(canvas, 20000, 0, pmos)
    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    record = folder / f"{name}.rings.json"
    guard.write_record(rings, record)
    return gds, record
