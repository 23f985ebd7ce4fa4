"""Capacitor-array records and MIM-only layouts for the array check's own cases"""

import copy
import json
from pathlib import Path

import klayout.db as db

from quagen import kit
from quagen.primitives import caparray

ROOT = Path(__file__).resolve().parent.parent.parent
BUILT = ROOT / "build" / "gds"


def built():
    data = json.loads((BUILT / "sc_biquad_caps.array.json").read_text())
    return data


def write(folder, data, name="case", extra=()):
    """A layout holding only the MIM plates of a record (and any extra boxes), with its record."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = kit.DBU
    top = layout.create_cell(name)
    mim = kit.layer(layout, "MIM.drawing")
    for piece in data["pieces"]:
        top.shapes(mim).insert(db.Box(*piece["box"]))
    for box in extra:
        top.shapes(mim).insert(db.Box(*box))
    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    record = folder / f"{name}.array.json"
    record.write_text(json.dumps(data))
    return gds, record


def moved(data, capacitor, dx, dy=0):
    """The record with the first unit of one capacitor moved by (dx, dy) database units."""
    data = copy.deepcopy(data)
    piece = next(p for p in data["pieces"] if p["capacitor"] == capacitor and p["kind"] == "unit")
    piece["box"] = [piece["box"][0] + dx, piece["box"][1] + dy, piece["box"][2] + dx, piece["box"][3] + dy]
    return data


def swapped(data, first, second):
    """The record with the first units of two capacitors trading places."""
    data = copy.deepcopy(data)
    a = next(p for p in data["pieces"] if p["capacitor"] == first and p["kind"] == "unit")
    b = next(p for p in data["pieces"] if p["capacitor"] == second and p["kind"] == "unit")
    a["capacitor"], b["capacitor"] = second, first
    a["top"], b["top"] = b["top"], a["top"]
    a["bottom"], b["bottom"] = b["bottom"], a["bottom"]
    return data


def without_dummy(data, slot):
    data = copy.deepcopy(data)
    data["pieces"] = [p for p in data["pieces"] if not (p["capacitor"] == caparray.DUMMY and p["slot"] == list(slot))]
    return data


def lopsided(data, capacitor, slots, pitch):
    """The record with a capacitor's grid units replaced by units at the given slots."""
    data = copy.deepcopy(data)
    template = next(p for p in data["pieces"] if p["capacitor"] == capacitor and p["kind"] == "unit")
    side = template["box"][2] - template["box"][0]
    data["pieces"] = [p for p in data["pieces"] if p["capacitor"] != capacitor]
    for c, r in slots:
        x, y = c * pitch[0], r * pitch[1]
        data["pieces"].append(dict(template, box=[x - side // 2, y - side // 2, x + side // 2, y + side // 2], slot=[c, r]))
    return data
