"""Geometry checks on built layouts"""

from pathlib import Path

import klayout.db as db

from quagen import kit
from quagen.primitives import caparray, guard


def read_top(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"layout {gds} is missing: build it first (make layout)")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"layout {gds} can't be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"layout {gds} has {len(tops)} top cells, not one")
    return layout, tops[0]


def flat(layout, top, key):
    return db.Region(top.begin_shapes_rec(kit.layer(layout, key))).merged()


def _where(polygon, dbu):
    centre = polygon.bbox().center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def check_rings(gds, record):
    """Problems with the guard rings of one layout, as sentences; an empty list means none.

    Every ring in the record must be present as tie diffusion and Metal1 over its whole band, and
    so closed, and must enclose as many gates of its kind as it records devices. Every gate in the
    layout must lie inside a complete ring of its kind: NMOS in a ptap ring, PMOS in an ntap ring.
    """
    layout, top = read_top(gds)
    rings = guard.read_record(Path(record))
    dbu = layout.dbu
    activ, implant, well = (flat(layout, top, key) for key in ("Activ.drawing", "pSD.drawing", "NWell.drawing"))
    metal, poly = flat(layout, top, "Metal1.drawing"), flat(layout, top, "GatPoly.drawing")
    ties = {"ptap": (activ & implant) - well, "ntap": (activ & well) - implant}
    gates = {"ptap": (poly & activ) - well, "ntap": (poly & activ) & well}
    problems = []
    if not rings:
        problems.append(f"{record} lists no ring")

    complete = {"ptap": [], "ntap": []}
    for index, ring in enumerate(rings):
        name = f"{ring.kind} ring {index} ({ring.net})"
        if ring.kind not in guard.KINDS:
            problems.append(f"{name} has an unknown kind")
            continue
        outer, inner = db.Box(*ring.outer), db.Box(*ring.inner)
        if not outer.contains(inner.p1) or not outer.contains(inner.p2) or inner.empty() or outer == inner:
            problems.append(f"{name} has no band between its outer and inner edges")
            continue
        band = db.Region(outer) - db.Region(inner)
        gaps = band - ties[ring.kind]
        open_metal = band - metal
        if not gaps.is_empty():
            problems.append(f"{name} is not closed: {gaps.area() * dbu * dbu:.4f} um2 of its band has no {ring.kind} "
                            f"diffusion, near {_where(gaps[0], dbu)}")
        elif not open_metal.is_empty():
            problems.append(f"{name} is not closed in Metal1 near {_where(open_metal[0], dbu)}")
        else:
            complete[ring.kind].append(inner)
        inside = gates[ring.kind] & db.Region(inner)
        if inside.count() != len(ring.devices):
            problems.append(f"{name} records {len(ring.devices)} devices but encloses {inside.count()} gates")

    for kind, found in gates.items():
        device = "NMOS" if kind == "ptap" else "PMOS"
        for gate in found.each():
            if not any(inner.contains(gate.bbox().p1) and inner.contains(gate.bbox().p2) for inner in complete[kind]):
                problems.append(f"{device} gate at {_where(gate, dbu)} has no closed {kind} ring around it")
    return problems


CENTROID_LIMIT_DBU = 1


def check_array(gds, record, design):
    """Problems with a capacitor array against its record and the design, as sentences.

    Every recorded plate must be a MIM shape of the layout and every MIM shape a recorded plate.
    Each capacitor's area-weighted centroid must lie within one database unit of the array
    centre; the grid slots of each capacitor must be point-symmetric, but for the one three-slot
    shape that an odd count needs; the dummy ring must be complete; and the unit
    counts and rectangles must equal those of the design.
    """
    layout, top = read_top(gds)
    data, pieces = caparray.read_record(record)
    problems = []

    # plates against the layout
    drawn = {tuple(map(int, (box.left, box.bottom, box.right, box.top))) for box in
             (polygon.bbox() for polygon in flat(layout, top, "MIM.drawing").each())}
    recorded = {tuple(piece.box) for piece in pieces}
    for box in sorted(recorded - drawn):
        problems.append(f"recorded plate {box} is not a MIM shape of the layout")
    for box in sorted(drawn - recorded):
        problems.append(f"MIM shape {box} is not in the record")

    # centroids
    centre = data["centre"]
    names = sorted({piece.capacitor for piece in pieces} - {caparray.DUMMY})
    for name in names:
        x, y = caparray.centroid(pieces, name)
        if abs(x - centre[0]) > CENTROID_LIMIT_DBU or abs(y - centre[1]) > CENTROID_LIMIT_DBU:
            problems.append(f"{name}: centroid ({x:.1f}, {y:.1f}) is off the centre by more than {CENTROID_LIMIT_DBU} dbu")

    # point symmetry of the grid's slots; the centroids above hold the drawn positions to them
    for name in names:
        slots = {tuple(p.slot) for p in pieces if p.capacitor == name and p.kind == "unit" and p.slot[0] != 0}
        if not slots:
            continue
        lone = [slot for slot in slots if (-slot[0], -slot[1]) not in slots]
        allowed = 3 if len(slots) % 2 else 0
        if len(lone) > allowed:
            problems.append(f"{name}: {len(lone)} units have no mirror unit, {allowed} may")

    # dummy ring
    dummies = {tuple(p.slot) for p in pieces if p.capacitor == caparray.DUMMY}
    missing = [slot for slot in caparray.ring(data["columns"], data["rows"]) if slot not in dummies]
    if missing:
        problems.append(f"the dummy ring is not complete: no dummy at slots {missing}")

    # counts against the design
    for name, entry in design["laid_out"]["capacitor"].items():
        units = sum(1 for p in pieces if p.capacitor == name and p.kind == "unit")
        if units != entry["whole"]:
            problems.append(f"{name}: {units} units drawn, the design has {entry['whole']}")
        rectangles = [sorted(((p.box[2] - p.box[0]) / 1000, (p.box[3] - p.box[1]) / 1000))
                      for p in pieces if p.capacitor == name and p.kind == "rectangle"]
        wanted = [sorted(entry["rectangle_um"])] if entry["rectangle_um"] else []
        if [[round(side, 3) for side in rect] for rect in rectangles] != wanted:
            problems.append(f"{name}: rectangles {rectangles} drawn, the design has {wanted}")
    extra = sorted({p.capacitor for p in pieces} - set(design["laid_out"]["capacitor"]) - {caparray.DUMMY})
    if extra:
        problems.append(f"capacitors {extra} are drawn but not in the design")
    return problems
