"""Geometry checks on built layouts"""

from collections import Counter
from dataclasses import dataclass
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

# conductors from the MIM plate down to Metal3, each joined to the next
CONDUCTORS = ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5", "Via4", "Metal4", "Via3", "Metal3")
PORT_PURPOSES = ("text", "label")


def trace(layout, top):
    """The nets of a flattened cell's conductors, named by the port labels on their metals."""
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {key: tracer.make_layer(kit.layer(layout, f"{key}.drawing"), key) for key in CONDUCTORS}
    for key in CONDUCTORS:
        tracer.connect(layers[key])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        tracer.connect(layers[lower], layers[upper])
    table = kit.layers()
    for key in CONDUCTORS:
        for purpose in PORT_PURPOSES:
            if f"{key}.{purpose}" in table:
                texts = tracer.make_text_layer(kit.layer(layout, f"{key}.{purpose}"), f"{key}_{purpose}")
                tracer.connect(layers[key], texts)
    tracer.extract_netlist()
    circuit = tracer.netlist().circuit_by_name(top.name)
    nets = list(circuit.each_net()) if circuit else []
    return tracer, layers, nets


@dataclass(frozen=True)
class Wanted:
    """A capacitor of the design: its two nets, its whole units and its rectangle's sides in dbu."""

    top: str
    bottom: str
    whole: int
    rectangle: tuple


def _design_capacitors(design, dbu):
    try:
        section = design["laid_out"]
        side = round(float(section["unit_side_um"]) / dbu)
        capacitors = {name: Wanted(str(entry["top"]), str(entry["bottom"]), int(entry["whole"]),
                                   tuple(sorted(round(float(value) / dbu) for value in entry["rectangle_um"])))
                      for name, entry in section["capacitor"].items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ValueError(f"the design's capacitor table can't be read: {error!r}") from None
    if side <= 0 or not capacitors:
        raise ValueError("the design gives no unit side or no capacitor")
    return side, capacitors


def _pitch(positions):
    """The most common step between neighbouring lines that hold two units or more."""
    counts = Counter(positions)
    lines = sorted(value for value, count in counts.items() if count >= 2)
    steps = Counter(high - low for low, high in zip(lines, lines[1:]))
    if not steps:
        return None
    return max(sorted(steps), key=lambda step: steps[step])


@dataclass(eq=False)
class Plate:
    """One drawn MIM plate, its capacitor taken from the nets of its two plates."""

    capacitor: str
    box: db.Box
    slot: tuple = None


def check_array(gds, design):
    """Problems with a capacitor array against the design, as sentences; an empty list means none.

    Every MIM plate is traced through the drawn conductors to the port labels: its top net through
    Vmim and TopMetal1, its bottom net from the Metal5 under it. The pair names its capacitor in
    the design, and both plates on VSS make a dummy. Every net must reach a labelled port. The
    grid's pitches come from the drawn units, centred on the cell's origin, and every unit must
    sit on it, but for the units of capacitors with a rectangle, which sit off the rows in column
    0. Each capacitor's area-weighted centroid must lie within one database unit of the origin;
    the grid slots of each capacitor must be point-symmetric, but for the one three-slot shape that
    an odd count needs; the dummy ring around the grid must be complete; and the unit counts and
    rectangles must equal the design's.
    """
    layout, top = read_top(gds)
    dbu = layout.dbu
    side, capacitors = _design_capacitors(design, dbu)
    top.flatten(True)
    tracer, layers, nets = trace(layout, top)
    problems = []

    # nets against the port labels
    for net in nets:
        if not net.name:
            found = ((key, tracer.shapes_of_net(net, layers[key], True)) for key in CONDUCTORS)
            key, shapes = next(((key, shapes) for key, shapes in found if not shapes.is_empty()), (None, None))
            where = f"on {key} near {_where(shapes[0], dbu)}" if key else "with no shape"
            problems.append(f"a net {where} reaches no labelled port")
    for name, count in sorted(Counter(net.name for net in nets if net.name).items()):
        if count > 1:
            problems.append(f"port {name} labels {count} nets that are not joined")

    # capacitors by the nets of their plates
    by_pair = {(caparray.RAIL, caparray.RAIL): caparray.DUMMY}
    for name, wanted in capacitors.items():
        pair = (wanted.top, wanted.bottom)
        if pair in by_pair:
            problems.append(f"{name} and {by_pair[pair]} both join {pair[0]} and {pair[1]}, "
                            f"so their plates can't be told apart")
        by_pair.setdefault(pair, name)

    mim = flat(layout, top, "MIM.drawing")
    tops, bottoms = {}, {}
    for net in nets:
        for polygon in mim.interacting(tracer.shapes_of_net(net, layers["MIM"], True)).each():
            tops[polygon.bbox()] = net.name
        for polygon in mim.overlapping(tracer.shapes_of_net(net, layers["Metal5"], True)).each():
            bottoms.setdefault(polygon.bbox(), []).append(net.name)
    plates = []
    for polygon in mim.each():
        box = polygon.bbox()
        where = _where(polygon, dbu)
        if not polygon.is_box():
            problems.append(f"MIM shape near {where} is not a rectangle")
            continue
        # Plates of no capacitor still take their slots, so the grid is the one drawn.
        under = bottoms.get(box, [])
        pair = (tops.get(box, ""), under[0] if len(under) == 1 else "")
        if len(under) != 1:
            problems.append(f"MIM plate at {where} has {len(under)} Metal5 bottom plates under it, not one")
        elif all(pair) and pair not in by_pair:
            problems.append(f"MIM plate at {where} has its top on {pair[0]} and its bottom on {pair[1]}, "
                            f"which is drawn but not in the design")
        plates.append(Plate(by_pair.get(pair), box))

    # slots on the grid of the drawn units
    units = [plate for plate in plates if plate.box.width() == side and plate.box.height() == side]
    rectangles = [plate for plate in plates if plate not in units]
    stacked = {name for name, wanted in capacitors.items() if wanted.rectangle}
    pitch_x = _pitch(plate.box.left + plate.box.right for plate in units)
    pitch_y = _pitch(plate.box.bottom + plate.box.top for plate in units)
    if pitch_x is None or pitch_y is None:
        problems.append(f"the MIM units of {side * dbu:g} um form no grid of two rows and two columns")
    for plate in units if pitch_x and pitch_y else []:
        double_x, double_y = plate.box.left + plate.box.right, plate.box.bottom + plate.box.top
        column = double_x // pitch_x if double_x % pitch_x == 0 else None
        row = double_y // pitch_y if double_y % pitch_y == 0 else None
        if row is not None and column is not None:
            plate.slot = (column, row)
        elif column != 0 or plate.capacitor not in stacked:
            problems.append(f"{plate.capacitor or 'MIM'} unit at {_where(plate.box, dbu)} is off the grid of "
                            f"{pitch_x * dbu / 2:g} x {pitch_y * dbu / 2:g} um")

    # centroids
    for name in capacitors:
        mine = [plate.box for plate in plates if plate.capacitor == name]
        area = sum(box.area() for box in mine)
        if not area:
            continue
        x = sum(box.area() * (box.left + box.right) / 2 for box in mine) / area
        y = sum(box.area() * (box.bottom + box.top) / 2 for box in mine) / area
        if abs(x) > CENTROID_LIMIT_DBU or abs(y) > CENTROID_LIMIT_DBU:
            problems.append(f"{name}: centroid ({x:.2f}, {y:.2f}) dbu is off the centre by more than "
                            f"{CENTROID_LIMIT_DBU} dbu")

    # point symmetry of the grid's slots; the centroids above hold the drawn positions to them
    for name in capacitors:
        slots = {plate.slot for plate in units if plate.capacitor == name and plate.slot and plate.slot[0] != 0}
        lone = [slot for slot in slots if (-slot[0], -slot[1]) not in slots]
        allowed = 3 if len(slots) % 2 else 0
        if len(lone) > allowed:
            problems.append(f"{name}: {len(lone)} units have no mirror unit, {allowed} may")

    # dummy ring around the outermost slots
    placed = [plate.slot for plate in units if plate.slot]
    if placed:
        edge_c, edge_r = max(abs(c) for c, _ in placed), max(abs(r) for _, r in placed)
        dummies = {plate.slot for plate in units if plate.capacitor == caparray.DUMMY}
        missing = [slot for slot in caparray.ring(edge_c - 1, 2 * edge_r - 1) if slot not in dummies]
        if missing:
            problems.append(f"the dummy ring is not complete: no dummy at slots {missing}")

    # counts and rectangles against the design
    for name, wanted in capacitors.items():
        count = sum(1 for plate in units if plate.capacitor == name)
        if count != wanted.whole:
            problems.append(f"{name}: {count} units drawn, the design has {wanted.whole}")
    for name in [*capacitors, caparray.DUMMY]:
        drawn = sorted(tuple(sorted((plate.box.width(), plate.box.height()))) for plate in rectangles
                       if plate.capacitor == name)
        wanted = [capacitors[name].rectangle] if name in capacitors and capacitors[name].rectangle else []
        if drawn != wanted:
            problems.append(f"{name}: rectangles {_sides(drawn, dbu)} um drawn, the design has {_sides(wanted, dbu)} um")
    return problems


def _sides(rectangles, dbu):
    return [[round(value * dbu, 3) for value in rectangle] for rectangle in rectangles]
