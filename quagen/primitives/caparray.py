"""Common-centroid arrays of unit MIM capacitors"""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path


from quagen import kit
from quagen.draw import Canvas, snap_up

DUMMY = "DUMMY"
RAIL = "VSS"


@dataclass(frozen=True)
class Capacitor:
    """A capacitor of the array: whole units, and at most one rectangle (x and y side in um)."""

    name: str
    top: str
    bottom: str
    whole: int
    rectangle: tuple = None


@dataclass
class Piece:
    """One drawn MIM plate, in database units of the array's cell, centred on the array centre."""

    capacitor: str
    kind: str
    box: list
    top: str
    bottom: str
    slot: list = field(default_factory=list)


class ArrayError(ValueError):
    """The counts can't be placed as a common-centroid array."""


# placement

def triples(columns, rows):
    """Three-slot shapes whose slot sum is zero and that keep off column 0: (a, b), (a, -b), (-2a, 0)."""
    found = []
    for distance in range(1, columns // 2 + 1):
        for b in range(1, rows // 2 + 1):
            for sign in (1, -1):
                a = sign * distance
                found.append(((a, b), (a, -b), (-2 * a, 0)))
    return found


def place(capacitors, columns, rows):
    """Slots of the main grid for every capacitor of whole units, and the dummies.

    Slots are (c, r) with c in +-1..columns and r in -rows//2..rows//2; column 0 is left for the
    capacitors with a rectangle. Units go in point-symmetric pairs (c, r) and (-c, -r); an odd
    count takes one three-slot shape whose slots sum to zero. Pairs are handed out from the
    centre outwards, each to the capacitor furthest behind its share, so every capacitor is spread
    over the whole grid. The same counts always give the same slots.
    """
    if rows % 2 == 0:
        raise ArrayError(f"the grid needs an odd number of rows, not {rows}")
    half = rows // 2
    free = {(c, r) for c in range(-columns, columns + 1) if c for r in range(-half, half + 1)}
    slots = {}
    grid = [cap for cap in capacitors if cap.rectangle is None]
    needed = sum(cap.whole for cap in grid)
    if needed > len(free):
        raise ArrayError(f"{needed} units don't fit {len(free)} slots of a {2 * columns} x {rows} grid")

    # Odd counts: one zero-sum triple each, smallest capacitor nearest the centre. A triple's
    # mirror is left free for the next odd capacitor, so two of them fill three pairs of slots.
    shapes = triples(columns, rows)
    left = {cap.name: cap.whole for cap in grid}
    mirrored = []
    for cap in sorted(grid, key=lambda item: (item.whole, item.name)):
        if cap.whole % 2 == 0:
            continue
        if cap.whole < 3:
            raise ArrayError(f"{cap.name}: one unit alone can't share the array's centroid")
        shape = next((shape for shape in mirrored if all(slot in free for slot in shape)), None) or \
            next((shape for shape in shapes if all(slot in free and (-slot[0], -slot[1]) in free for slot in shape)), None)
        if shape is None:
            raise ArrayError(f"{cap.name}: no free three-slot shape is left")
        for slot in shape:
            slots[slot] = cap.name
            free.discard(slot)
        mirrored.append(tuple((-c, -r) for c, r in shape))
        left[cap.name] -= 3

    # pairs, centre outwards
    pairs = sorted((slot for slot in free if slot[0] > 0 and (-slot[0], -slot[1]) in free),
                   key=lambda s: (s[0] ** 2 + s[1] ** 2, s[0], s[1]))
    total = sum(left.values())
    given = {name: 0 for name in left}
    handed = 0
    for slot in pairs:
        if total == handed:
            break
        behind = {name: left[name] * (handed + 2) / total - given[name] for name in left if given[name] < left[name]}
        name = max(sorted(behind), key=lambda key: behind[key])
        for member in (slot, (-slot[0], -slot[1])):
            slots[member] = name
            free.discard(member)
        given[name] += 2
        handed += 2
    if handed != total:
        raise ArrayError(f"{total - handed} units found no pair of slots")
    for slot in free:
        slots[slot] = DUMMY
    return slots


def ring(columns, rows):
    """Slots of the dummy ring around a grid of +-columns and rows, corners included."""
    edge_c, edge_r = columns + 1, rows // 2 + 1
    found = [(c, r) for c in range(-edge_c, edge_c + 1) for r in (-edge_r, edge_r)]
    found += [(c, r) for c in (-edge_c, edge_c) for r in range(-edge_r + 1, edge_r)]
    return sorted(found)


def stack(pieces, limit, gap):
    """Heights along column 0 for capacitors of one unit and one rectangle, each centroid on 0.

    pieces maps a capacitor to (unit area, unit height, rectangle area, rectangle height), in
    database units. A capacitor's unit sits at y_u and its rectangle at y_r on the other side of
    the centre, with area_u y_u + area_r y_r = 0 to within a database unit. Returns the centres
    {capacitor: (y_u, y_r)}; raises ArrayError when they don't fit inside +-limit.
    """
    taken = []
    centres = {}

    def clear(centre, height):
        low, high = centre - height / 2 - gap, centre + height / 2 + gap
        return -limit <= centre - height / 2 and centre + height / 2 <= limit and \
            all(high <= other_low or low >= other_high for other_low, other_high in taken)

    order = sorted(pieces, key=lambda name: (-pieces[name][2], name))
    for index, name in enumerate(order):
        unit_area, unit_height, rect_area, rect_height = pieces[name]
        ratio = rect_area / unit_area
        side = 1 if index % 2 == 0 else -1
        found = None
        for step in range(0, limit // 5 + 1):
            rect_y = side * (rect_height // 2 + gap + step * 5)
            unit_y = -5 * round(ratio * rect_y / 5)
            if clear(rect_y, rect_height) and clear(unit_y, unit_height) and \
                    abs(unit_area * unit_y + rect_area * rect_y) <= unit_area + rect_area:
                found = (unit_y, rect_y)
                break
        if found is None:
            raise ArrayError(f"{name}: its unit and rectangle don't fit column 0 with their centroid on the centre")
        unit_y, rect_y = found
        taken += [(unit_y - unit_height / 2, unit_y + unit_height / 2), (rect_y - rect_height / 2, rect_y + rect_height / 2)]
        centres[name] = found
    return centres


# drawing

@dataclass
class Geometry:
    """Rule values of the array, in database units."""

    cut: int
    cut_in_metal5: int
    cut_in_top: int
    stub: int
    wire: int
    wire_space: int
    top_space: int
    via: int
    via_in_metal: int
    metal_space: int
    metal_width: int


def geometry():
    cut, cut_in_metal5, cut_in_top = kit.rule_dbu("TV1_a"), kit.rule_dbu("TV1_c"), kit.rule_dbu("TV1_d")
    return Geometry(
        cut=cut, cut_in_metal5=cut_in_metal5, cut_in_top=cut_in_top,
        stub=snap_up(max(kit.rule_dbu("TM1_a"), cut + 2 * cut_in_top), 10),
        wire=snap_up(max(kit.rule_dbu("Mn_a"), cut + 2 * cut_in_metal5), 10),
        wire_space=snap_up(kit.rule_dbu("Mn_e"), 10), top_space=snap_up(kit.rule_dbu("TM1_b"), 10),
        via=kit.rule_dbu("Vn_a"), via_in_metal=max(kit.rule_dbu("Vn_c1"), kit.rule_dbu("Mn_c")),
        metal_space=kit.rule_dbu("Mn_e"), metal_width=kit.rule_dbu("Mn_a"),
    )


def _square(canvas, key, x, y, size):
    canvas.box(key, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def draw(top, capacitors, unit_side, columns, rows, centre_nets=None):
    """Draw the array into top, centred on (0, 0), and return its pieces and port boxes.

    Each top plate leaves its MIM on a TopMetal1 stub into the channel beside its column and drops
    through TopVia1 onto a Metal5 wire of its net there. Channels hold no bottom plate and no
    bottom-plate wire, so no top-plate wire crosses a bottom plate. Bottom plates go down through
    Via4 onto Metal4 wires under their own column. Channel wires join Metal4 collectors above the
    array and column wires Metal3 collectors below it. Dummies have both plates on VSS.
    """
    layout = top.layout()
    canvas = Canvas(top)
    rules = geometry()
    unit_side = float(unit_side)
    side = round(unit_side * 1000)
    unit = kit.pcell(layout, "cmim", w=unit_side, l=unit_side)
    mim = unit.bbox(kit.layer(layout, "MIM.drawing"))
    plate = unit.bbox(kit.layer(layout, "Metal5.drawing"))
    top_plate = unit.bbox(kit.layer(layout, "TopMetal1.drawing"))
    margin = mim.left - plate.left
    plate_inset = top_plate.left - mim.left
    pad = rules.via + 2 * rules.via_in_metal

    # slots and the nets of every channel
    slots = place(capacitors, columns, rows)
    for slot in ring(columns, rows):
        slots[slot] = DUMMY
    by_name = {cap.name: cap for cap in capacitors}
    by_name[DUMMY] = Capacitor(DUMMY, RAIL, RAIL, 0)
    centre_caps = [cap for cap in capacitors if cap.rectangle is not None]
    for cap in centre_caps:
        if cap.whole != 1:
            raise ArrayError(f"{cap.name}: a capacitor with a rectangle must have exactly one whole unit, not {cap.whole}")
    centre_nets = centre_nets or {}

    def centre_side(net):
        return "right" if centre_nets.get(net) == "right" and net != RAIL else "left"

    channel_nets = {}
    for (c, r), name in slots.items():
        key = c if c != 0 else ("centre", centre_side(by_name[name].top))
        channel_nets.setdefault(key, set()).add(by_name[name].top)
    for cap in centre_caps:
        channel_nets.setdefault(("centre", centre_side(cap.top)), set()).add(cap.top)
    channel_nets = {key: sorted(nets) for key, nets in channel_nets.items()}
    # A VSS wire at each side of every channel keeps the top-plate wires from coupling sideways
    # into the bottom plates of the columns beside it.
    widest = max(len(nets) for nets in channel_nets.values()) + 2

    # pitches: the channel's wires, then room for the last stub to clear the next top plate
    wire_pitch = rules.wire + rules.wire_space
    first_wire = side // 2 + margin + rules.wire_space + rules.wire // 2
    last_wire = first_wire + (widest - 1) * wire_pitch
    pitch_x = snap_up(max(last_wire + rules.wire // 2 + rules.wire_space + margin + side // 2,
                          last_wire + rules.cut // 2 + rules.cut_in_top + rules.top_space + side // 2 - plate_inset), 10)
    pitch_y = snap_up(side + 2 * margin + rules.metal_space, 10)
    half_rows = rows // 2

    def wire_x(c, net):
        if c == 0:
            where = centre_side(net)
            nets, direction = channel_nets[("centre", where)], 1 if where == "right" else -1
        else:
            nets, direction = channel_nets[c], 1 if c > 0 else -1
        return c * pitch_x + direction * (first_wire + (nets.index(net) + 1) * wire_pitch)

    def shields(key):
        c, direction = (0, 1 if key[1] == "right" else -1) if isinstance(key, tuple) else (key, 1 if key > 0 else -1)
        count = len(channel_nets[key])
        return [c * pitch_x + direction * (first_wire + index * wire_pitch) for index in (0, count + 1)]

    column_bottoms = {}
    for (c, r), name in slots.items():
        column_bottoms.setdefault(c, set()).add(by_name[name].bottom)
    for cap in centre_caps:
        column_bottoms.setdefault(0, set()).add(cap.bottom)
    column_bottoms = {c: sorted(nets) for c, nets in column_bottoms.items()}
    bottom_pitch = pad + rules.metal_space

    def bottom_x(c, net):
        nets = column_bottoms[c]
        offset = (len(nets) - 1) * bottom_pitch // 2
        return c * pitch_x + nets.index(net) * bottom_pitch - offset

    pieces, wires, bottoms = [], {}, {}

    def piece(name, kind, cell, c, x, y, width, height, slot):
        cap = by_name[name]
        canvas.place(cell, x - width // 2, y - height // 2)
        pieces.append(Piece(name, kind, [x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2],
                            cap.top, cap.bottom, list(slot)))

        # top plate: a TopMetal1 stub out of the MIM, TopVia1 onto the channel wire
        x_wire = wire_x(c, cap.top)
        inner = x + (width // 2 - plate_inset - rules.stub) * (1 if x_wire > x else -1)
        reach = x_wire + (rules.cut // 2 + rules.cut_in_top) * (1 if x_wire > x else -1)
        low, high = sorted((inner, reach))
        canvas.box("TopMetal1.drawing", low, y - rules.stub // 2, high, y + rules.stub // 2)
        _square(canvas, "TopVia1.drawing", x_wire, y, rules.cut)
        wires.setdefault((x_wire, cap.top), []).append(y)

        # bottom plate: Via4 in the plate's margin below the MIM, onto the column's Metal4 wire
        x_bottom = bottom_x(c, cap.bottom)
        via_y = y - height // 2 - margin // 2
        _square(canvas, "Via4.drawing", x_bottom, via_y, rules.via)
        _square(canvas, "Metal4.drawing", x_bottom, via_y, pad)
        bottoms.setdefault((x_bottom, cap.bottom), []).append(via_y)

    # grid units and the ring
    for (c, r), name in sorted(slots.items()):
        piece(name, "dummy" if name == DUMMY else "unit", unit, c, c * pitch_x, r * pitch_y, side, side, (c, r))

    # column 0: a unit and a rectangle for each capacitor with a rectangle, centroid on the centre
    limit = (half_rows + 1) * pitch_y - side // 2 - 2 * margin - rules.metal_space
    shapes, sizes = {}, {}
    for cap in centre_caps:
        width, height = (round(value * 1000) for value in sorted(cap.rectangle))
        shapes[cap.name] = (kit.pcell(layout, "cmim", w=width / 1000, l=height / 1000), width, height)
        sizes[cap.name] = (side * side, side, width * height, height)
    centres = stack(sizes, limit, 2 * margin + rules.metal_space) if centre_caps else {}
    for cap in centre_caps:
        unit_y, rect_y = centres[cap.name]
        rect, width, height = shapes[cap.name]
        piece(cap.name, "unit", unit, 0, 0, unit_y, side, side, (0, None))
        piece(cap.name, "rectangle", rect, 0, 0, rect_y, width, height, (0, None))

    # channel shields, from the bottom of the ring up to the rail's collector
    ring_bottom = -(half_rows + 1) * pitch_y - side // 2
    for key in channel_nets:
        for x in shields(key):
            wires.setdefault((x, RAIL), []).append(ring_bottom)

    # top collectors on Metal4 above the array, channel wires up to them
    top_nets = sorted({net for _, net in wires})
    span = (columns + 2) * pitch_x
    joint_x = span + pitch_x // 2
    edge = (half_rows + 1) * pitch_y + side // 2 + margin
    top_y = {net: edge + rules.metal_space + pad // 2 + index * bottom_pitch for index, net in enumerate(top_nets)}
    ports = {}

    def collectors(metal, heights):
        # the rail's collector runs on to the joint that ties the two rails together
        for net, y in heights.items():
            right = joint_x + pad // 2 if net == RAIL else span
            canvas.box(f"{metal}.drawing", -span, y - pad // 2, right, y + pad // 2)
            ports[net] = (metal, -span, y - pad // 2, -span + 4 * pad, y + pad // 2)

    collectors("Metal4", top_y)
    for (x, net), ys in wires.items():
        y = top_y[net]
        canvas.box("Metal5.drawing", x - rules.wire // 2, min(ys) - rules.wire // 2, x + rules.wire // 2, y + pad // 2)
        _square(canvas, "Via4.drawing", x, y, rules.via)

    # bottom collectors on Metal3 below the array, column wires down to them
    bottom_nets = sorted({net for _, net in bottoms})
    low_edge = -(half_rows + 1) * pitch_y - side // 2 - margin
    bottom_y = {net: low_edge - rules.metal_space - pad // 2 - index * bottom_pitch for index, net in enumerate(bottom_nets)}
    collectors("Metal3", bottom_y)
    for (x, net), ys in bottoms.items():
        y = bottom_y[net]
        canvas.box("Metal4.drawing", x - rules.metal_width // 2, y - pad // 2, x + rules.metal_width // 2, max(ys))
        _square(canvas, "Metal4.drawing", x, y, pad)
        _square(canvas, "Via3.drawing", x, y, rules.via)

    # the rail's top collector down to its bottom collector, right of the array
    if RAIL in top_y and RAIL in bottom_y:
        canvas.box("Metal4.drawing", joint_x - pad // 2, bottom_y[RAIL] - pad // 2, joint_x + pad // 2, top_y[RAIL] + pad // 2)
        _square(canvas, "Via3.drawing", joint_x, bottom_y[RAIL], rules.via)

    for net, (metal, *box) in sorted(ports.items()):
        canvas.label(metal, net, *box)
    return pieces, ports


def centroid(pieces, capacitor):
    """Area-weighted centre of a capacitor's plates, in database units (floats)."""
    mine = [piece.box for piece in pieces if piece.capacitor == capacitor]
    area = sum((box[2] - box[0]) * (box[3] - box[1]) for box in mine)
    if not area:
        raise ArrayError(f"capacitor {capacitor} has no plate")
    x = sum((box[2] - box[0]) * (box[3] - box[1]) * (box[0] + box[2]) / 2 for box in mine) / area
    y = sum((box[2] - box[0]) * (box[3] - box[1]) * (box[1] + box[3]) / 2 for box in mine) / area
    return x, y


def write_record(pieces, path, columns, rows, unit_side):
    data = {"columns": columns, "rows": rows, "unit_side_um": unit_side, "centre": [0, 0],
            "pieces": [asdict(piece) for piece in pieces]}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read_record(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        pieces = [Piece(**item) for item in data["pieces"]]
        return data, pieces
    except FileNotFoundError:
        raise FileNotFoundError(f"array record {path} is missing: build the layout first") from None
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"array record {path} can't be read: {error}") from None
