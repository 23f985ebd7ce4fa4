"""Guard rings"""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from quagen import kit
from quagen.draw import Canvas, Rules, cut_row, snap_up

KINDS = ("ptap", "ntap")
CONTENT_LAYERS = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "pSD.drawing")


@dataclass
class Ring:
    """One closed tie ring and the devices that it encloses, in database units of the top cell."""

    kind: str
    net: str
    outer: list
    inner: list
    devices: list = field(default_factory=list)


def content_box(cell):
    """Bounding box of a cell's device and wiring layers, its subcells included."""
    layout = cell.layout()
    found = db.Box()
    for key in CONTENT_LAYERS:
        found += cell.bbox(kit.layer(layout, key))
    return found


def clearance(kind, rules=None):
    """Space from a ring's inner edge to what it encloses, from the kit's rules."""
    rules = rules or Rules()
    if kind == "ptap":
        implant = rules.psd_in_pwell + max(rules.psd_to_nactiv, rules.psd_to_ngate)
    else:
        implant = rules.psd_to_nactiv_nwell
    return snap_up(max(implant, rules.metal1_wide_space, rules.activ_space, rules.poly_to_activ), 10)


def ring(cell, kind, content, net, devices, width=None, rules=None):
    """Draw a closed ptap ring (P+ in the substrate) or ntap ring (N+ in an N-well) around a box.

    The ring is Activ with one line of contacts and Metal1 over it, with pSD for a ptap ring or
    an N-well over the ring and all it encloses for an ntap ring. It returns the ring's record.
    """
    if kind not in KINDS:
        raise ValueError(f"ring kind must be one of {KINDS}, not {kind!r}")
    if content.empty():
        raise ValueError("a ring needs a non-empty box to enclose")
    rules = rules or Rules()
    width = width or snap_up(rules.cont + 2 * rules.cont_in_activ, 10)
    space = clearance(kind, rules)
    inner = content.enlarged(space, space)
    outer = inner.enlarged(width, width)
    canvas = Canvas(cell)

    # tie band
    band = db.Region(outer) - db.Region(inner)
    canvas.region("Activ.drawing", band)
    canvas.region("Metal1.drawing", band)
    if kind == "ptap":
        implant = db.Region(outer.enlarged(rules.psd_in_pwell, rules.psd_in_pwell)) - db.Region(
            inner.enlarged(-rules.psd_in_pwell, -rules.psd_in_pwell))
        canvas.region("pSD.drawing", implant)
    else:
        well = snap_up(rules.nwell_over_tie, 10)
        canvas.box("NWell.drawing", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)

    # contacts, corners in the horizontal rows
    size, gap, inset = rules.cont, rules.cont_space, rules.cont_in_activ
    offset = (width - size) // 2
    for y in (outer.bottom + offset, outer.top - offset - size):
        for x in cut_row(outer.left, outer.right, size, gap, inset):
            canvas.box("Cont.drawing", x, y, x + size, y + size)
    for x in (outer.left + offset, outer.right - offset - size):
        for y in cut_row(outer.bottom + width, outer.top - width, size, gap, gap):
            canvas.box("Cont.drawing", x, y, x + size, y + size)

    return Ring(kind, net, [outer.left, outer.bottom, outer.right, outer.top],
                [inner.left, inner.bottom, inner.right, inner.top], list(devices))


def write_record(rings, path):
    """Write the rings of one layout beside its GDS, for the geometry tests."""
    path.write_text(json.dumps({"rings": [asdict(item) for item in rings]}, indent=1) + "\n")


def write_cell(cell, rings, folder):
    """Write a built top cell as NAME.gds and its rings as NAME.rings.json, and print its size."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{cell.name}.gds"
    # Leave the time stamps out, so that equal layouts give equal files.
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    cell.layout().write(str(gds), options)
    write_record(rings, folder / f"{cell.name}.rings.json")
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, {len(rings)} rings -> {gds}")
    return gds


def read_record(path):
    try:
        data = json.loads(path.read_text())
        return [Ring(**item) for item in data["rings"]]
    except FileNotFoundError:
        raise FileNotFoundError(f"ring record {path} is missing: build the layout first") from None
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"ring record {path} can't be read: {error}") from None
