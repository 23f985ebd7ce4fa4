"""Wired capacitor arrays for the array check's own cases"""

import importlib.util
import json
import shutil
import tomllib
from contextlib import contextmanager
from pathlib import Path
from unittest import mock

import klayout.db as db

from quagen import kit
from quagen.primitives import caparray
from quagen.primitives.caparray import DUMMY, Capacitor

ROOT = Path(__file__).resolve().parent.parent.parent
BUILT = ROOT / "build" / "gds" / "sc_biquad_caps.gds"
DESIGN = tomllib.loads((ROOT / "design" / "sc_biquad.toml").read_text())

_spec = importlib.util.spec_from_file_location("sc_biquad_caps", ROOT / "layout" / "sc_biquad_caps.py")
SECTION = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(SECTION)

# A small array: two grid capacitors of equal count, an odd one and one with a rectangle
SMALL = [Capacitor("A", "XA", "VA", 6), Capacitor("B", "XB", "VB", 6), Capacitor("C", "XA", "VC", 3),
         Capacitor("D", "XB", "VD", 1, (9.0, 6.0))]
SMALL_COLUMNS, SMALL_ROWS = 2, 5


def design_of(capacitors, side=7):
    entries = {cap.name: {"top": cap.top, "bottom": cap.bottom, "whole": cap.whole,
                          "rectangle_um": list(cap.rectangle or [])} for cap in capacitors}
    return {"laid_out": {"unit_side_um": side, "capacitor": entries}}


def grid(picture):
    """Slots from a picture of the grid: rows top to bottom, columns left to right without column 0.

    Each word is a capacitor name, '.' a dummy.
    """
    lines = [line.split() for line in picture.strip().splitlines()]
    half_rows, columns = len(lines) // 2, len(lines[0]) // 2
    slots = {}
    for index, words in enumerate(lines):
        for position, word in enumerate(words):
            column = position - columns if position < columns else position - columns + 1
            slots[(column, half_rows - index)] = DUMMY if word == "." else word
    return slots


def picture(slots, columns, rows):
    """The picture of a grid's slots, as grid() reads it."""
    order = [c for c in range(-columns, columns + 1) if c]
    lines = []
    for row in range(rows // 2, -(rows // 2) - 1, -1):
        lines.append(" ".join("." if slots[(c, row)] == DUMMY else slots[(c, row)] for c in order))
    return "\n".join(lines)


def swap(first, second):
    """An arrangement in which the units at two slots trade capacitors, wiring and all."""
    def arrange(slots):
        slots = dict(slots)
        slots[first], slots[second] = slots[second], slots[first]
        return slots
    return arrange


@contextmanager
def arranged(arrange):
    """caparray.draw with its placement passed through arrange."""
    place = caparray.place

    def placed(*args):
        return arrange(place(*args))
    with mock.patch.object(caparray, "place", placed):
        yield


def write(layout, top, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(gds), options)
    return gds


def _drawn(capacitors, side, columns, rows, centre_nets, name):
    layout = kit.new_layout()
    top = layout.create_cell(name)
    pieces, _ = caparray.draw(top, capacitors, side, columns, rows, centre_nets)
    return layout, top, pieces


def draw(folder, capacitors=SMALL, side=7, columns=SMALL_COLUMNS, rows=SMALL_ROWS, centre_nets=None,
         arrange=None, name="case"):
    """Draw an array as the generator does and write NAME.gds with the plan's record NAME.array.json.

    arrange takes the placed slots and returns the slots to draw. The record is drawn from the
    placement as planned, so it disagrees with the GDS wherever arrange changed a slot.
    """
    _, _, plan = _drawn(capacitors, side, columns, rows, centre_nets, name)
    with arranged(arrange or (lambda slots: slots)):
        layout, top, _ = _drawn(capacitors, side, columns, rows, centre_nets, name)
    gds = write(layout, top, folder, name)
    caparray.write_record(plan, gds.with_suffix(".array.json"), columns, rows, side)
    return gds


def draw_section(folder, arrange=None, name="section"):
    """The section's array drawn from design/sc_biquad.toml, with its placement passed through arrange."""
    capacitors, side = SECTION.capacitors(DESIGN)
    return draw(folder, capacitors, side, SECTION.COLUMNS, SECTION.ROWS, SECTION.RIGHT_OF_CENTRE, arrange, name)


def record():
    """The built array's record, which the cases use to find the shapes they edit."""
    return json.loads(BUILT.with_suffix(".array.json").read_text())


def piece(capacitor, kind="unit", slot=None):
    return next(item for item in record()["pieces"] if item["capacitor"] == capacitor and item["kind"] == kind
                and (slot is None or item["slot"] == list(slot)))


def built():
    """The built array, flattened, for cases that edit its shapes."""
    layout = db.Layout()
    layout.read(str(BUILT))
    top = layout.top_cell()
    top.flatten(True)
    return layout, top


def save(layout, top, folder, name="case"):
    """Write an edited copy of the built array, with the built record as its plan."""
    gds = write(layout, top, folder, name)
    shutil.copy(BUILT.with_suffix(".array.json"), gds.with_suffix(".array.json"))
    return gds


def shapes(layout, top, key, box=None, touching=None):
    """Shapes of one layer of the flattened array: those equal to box, or touching a box, or all."""
    found = []
    for shape in top.shapes(kit.layer(layout, key)).each():
        if box is not None and shape.bbox() != db.Box(*box):
            continue
        if touching is not None and not shape.bbox().touches(db.Box(*touching)):
            continue
        found.append(shape)
    return found


def replace(layout, top, key, box, new):
    """Redraw the shape of one layer that equals box as the box new."""
    found = shapes(layout, top, key, box)
    if len(found) != 1:
        raise AssertionError(f"{len(found)} {key} shapes at {box}, not one")
    top.shapes(kit.layer(layout, key)).erase(found[0])
    top.shapes(kit.layer(layout, key)).insert(db.Box(*new))


def moved_mim(folder, capacitor, dx, dy, name="moved"):
    """The built array with the MIM of one unit of a capacitor moved by (dx, dy) dbu."""
    layout, top = built()
    box = piece(capacitor)["box"]
    replace(layout, top, "MIM.drawing", box, [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy])
    return save(layout, top, folder, name)


def moved_top_row(folder, dy, name="row"):
    """The built array with its top row of dummies moved up by dy dbu, wiring and all.

    Shapes wholly within the row's band move, and the column wires that end in it are stretched
    to follow their Via4 landings.
    """
    layout, top = built()
    boxes = [item["box"] for item in record()["pieces"] if item["slot"][1:] == [record()["rows"] // 2 + 1]]
    low, high = min(box[1] for box in boxes), max(box[3] for box in boxes)
    margin = (high - low) - (boxes[0][3] - boxes[0][1])
    band = (low - margin, high + margin // 2)
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            box = shape.bbox()
            if band[0] <= box.bottom and box.top <= band[1]:
                shape.transform(db.Trans(0, dy))
            elif box.bottom < band[0] and band[0] <= box.top <= band[1]:
                shape.box = db.Box(box.left, box.bottom, box.right, box.top + dy)
    return save(layout, top, folder, name)


def without_dummy(folder, slot, name="hole"):
    """The built array with the MIM of the ring dummy at one slot left out."""
    layout, top = built()
    found = shapes(layout, top, "MIM.drawing", piece(DUMMY, "dummy", slot)["box"])
    top.shapes(kit.layer(layout, "MIM.drawing")).erase(found[0])
    return save(layout, top, folder, name)


def shields(layout, top):
    """Metal5 wires of the built array that carry no TopVia1: the VSS shields of the channels."""
    region = db.Region(top.begin_shapes_rec(kit.layer(layout, "Metal5.drawing")))
    vias = db.Region(top.begin_shapes_rec(kit.layer(layout, "TopVia1.drawing")))
    tall = [polygon.bbox() for polygon in region.not_interacting(vias).each() if polygon.bbox().height() > 100_000]
    return sorted(tall, key=lambda box: box.left)


def without_shield_via(folder, index=0, name="shield"):
    """The built array with the Via4 at the top of one VSS shield wire left out."""
    layout, top = built()
    wire = shields(layout, top)[index]
    found = shapes(layout, top, "Via4.drawing", touching=[wire.left, wire.top - 1000, wire.right, wire.top])
    if len(found) != 1:
        raise AssertionError(f"{len(found)} Via4 cuts at the top of the shield at {wire}, not one")
    top.shapes(kit.layer(layout, "Via4.drawing")).erase(found[0])
    return save(layout, top, folder, name)


def without_rail_joint(folder, name="joint"):
    """The built array with the Via3 that joins its two VSS collectors left out."""
    layout, top = built()
    found = max(shapes(layout, top, "Via3.drawing"), key=lambda shape: shape.bbox().left)
    top.shapes(kit.layer(layout, "Via3.drawing")).erase(found)
    return save(layout, top, folder, name)


def with_extra_mim(folder, box, name="extra"):
    layout, top = built()
    top.shapes(kit.layer(layout, "MIM.drawing")).insert(db.Box(*box))
    return save(layout, top, folder, name)


def resized_rectangle(folder, capacitor, grow, name="rectangle"):
    """The built array with the MIM of a capacitor's rectangle grown by grow dbu at its left and right."""
    layout, top = built()
    box = piece(capacitor, "rectangle")["box"]
    replace(layout, top, "MIM.drawing", box, [box[0] - grow, box[1], box[2] + grow, box[3]])
    return save(layout, top, folder, name)


def with_stray_port(folder, net, box, name="port"):
    """The built array with one more Metal3 box, apart from the rest, labelled as the port net."""
    layout, top = built()
    top.shapes(kit.layer(layout, "Metal3.drawing")).insert(db.Box(*box))
    centre = db.Box(*box).center()
    top.shapes(kit.layer(layout, "Metal3.text")).insert(db.Text(net, db.Trans(centre.x, centre.y)))
    return save(layout, top, folder, name)
