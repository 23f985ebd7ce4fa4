"""Geometry checks on built layouts"""

from pathlib import Path

import klayout.db as db

from quagen import kit
from quagen.primitives import guard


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
