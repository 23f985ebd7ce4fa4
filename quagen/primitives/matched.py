"""Interdigitated device rows"""

from dataclasses import dataclass, field
from itertools import product

import klayout.db as db

from quagen import kit
from quagen.draw import Canvas, Rules, contact_height, gate_contact, snap_up, unique_boxes, via_stack
from quagen.primitives import guard

DEVICES = {"n": "nmos", "p": "pmos"}
RAILS = {"n": "VSS", "p": "VDD"}
RINGS = {"n": "ptap", "p": "ntap"}


@dataclass(frozen=True)
class Finger:
    """One single-finger device: its schematic name, its nets and its size in um."""

    name: str
    drain: str
    gate: str
    source: str
    width: float
    length: float


@dataclass
class Group:
    """A drawn row: its extent, the nets of its tracks and its ring, in top-cell database units."""

    box: db.Box
    tracks: dict = field(default_factory=dict)
    ring: guard.Ring = None
    fingers: list = field(default_factory=list)


def mirror(reference, outputs, width, length, gate, source, name="M"):
    """Fingers of a current mirror: the diode once and each output as a whole number of fingers.

    outputs maps a drain net to its finger count, so a ratio that is not whole can't be asked for.
    """
    fingers = [Finger(f"{name}{reference}", reference, gate, source, width, length)]
    for drain, count in outputs.items():
        if int(count) != count or count < 1:
            raise ValueError(f"a mirror output takes a whole number of fingers, not {count}")
        fingers += [Finger(f"{name}{drain}{index}", drain, gate, source, width, length) for index in range(int(count))]
    return fingers


def orient(fingers, shortest=0.0):
    """Left and right net of every finger, and whether it shares diffusion with the one before.

    Neighbours share only when they are of equal size and at least `shortest` um long, which
    keeps their gate contacts apart. Every orientation is tried (rows are short). The fewest
    breaks win, then sources at both ends of the row, so that end dummies sit on a quiet net;
    the first such orientation is kept, so the same fingers always give the same row.
    """
    best = None
    for flips in product((False, True), repeat=len(fingers)):
        sides = [(f.source, f.drain) if flip else (f.drain, f.source) for f, flip in zip(fingers, flips)]
        shared = [False] + [
            _can_share(fingers[index - 1], fingers[index], shortest) and sides[index - 1][1] == sides[index][0]
            for index in range(1, len(fingers))]
        drains_at_ends = (sides[0][0] != fingers[0].source) + (sides[-1][1] != fingers[-1].source)
        score = (shared.count(False), drains_at_ends)
        if best is None or score < best[0]:
            best = (score, sides, shared)
    return best[1], best[2]


def _can_share(first, second, shortest):
    return first.width == second.width and first.length == second.length and first.length >= shortest


def shortest_shared(layout, polarity, rules=None):
    """Least gate length at which two fingers can share diffusion and keep their gate
    contacts and Metal2 stubs apart, from the PCell's contact-to-gate spacing."""
    rules = rules or Rules()
    probe = kit.pcell(layout, DEVICES[polarity], w=1.0, l=1.0, ng=1)
    metal = sorted(box.center().x for box in _metal_boxes(probe))
    overhead = metal[-1] - metal[0] - 1000
    return max(0, rules.pad + rules.metal_space - overhead) / 1000


def _metal_boxes(pcell):
    return unique_boxes(pcell, "Metal1.drawing")


def with_dummies(fingers, polarity, shortest=0.0):
    """The row with a dummy at each end: same size as its neighbour, gate on the rail that keeps
    it off, source and drain both on the net of the diffusion that it shares."""
    sides, _ = orient(fingers, shortest)
    rail = RAILS[polarity]
    first, last = fingers[0], fingers[-1]
    left = Finger("DUMMY_L", sides[0][0], rail, sides[0][0], first.width, first.length)
    right = Finger("DUMMY_R", sides[-1][1], rail, sides[-1][1], last.width, last.length)
    return [left] + list(fingers) + [right]


def row(top, name, polarity, fingers, origin=(0, 0), rules=None):
    """Draw one row of single-finger PCells into the top cell, with its tracks and guard ring.

    Neighbours of equal size whose facing terminals are on one net share that diffusion. Every
    diffusion goes down on Metal1 to a Metal2 track of its net below the row; every gate is
    contacted above the row and goes up on Metal2 to a Metal3 track of its net. Tracks are left
    open at the right-hand end for the block to join. Returns the row's Group.
    """
    rules = rules or Rules()
    layout = top.layout()
    device = DEVICES[polarity]
    sides, shared = orient(fingers, shortest_shared(layout, polarity, rules))
    sub = layout.create_cell(f"{name}_row")
    canvas = Canvas(sub)
    pad, wire = rules.pad, rules.wire

    # devices
    x = 0
    previous = None
    strips, gates, activ_top = {}, [], 0
    for finger, (left, right), joined in zip(fingers, sides, shared):
        pcell = kit.pcell(layout, device, w=finger.width, l=finger.length, ng=1)
        activ = pcell.bbox(kit.layer(layout, "Activ.drawing"))
        poly = pcell.bbox(kit.layer(layout, "GatPoly.drawing"))
        metal = _metal_boxes(pcell)
        if len(metal) != 2:
            raise kit.KitError(f"the {device} PCell drew {len(metal)} Metal1 shapes, not a source and a drain")
        if previous is not None:
            if joined:
                x = previous[0] + previous[1]
            else:
                gap = max(rules.activ_space, 2 * pad + 2 * rules.metal_space - (metal[0].width()))
                x = snap_up(previous[2] + gap, 10)
        instance = canvas.place(pcell, x, 0)
        instance.set_property("device", finger.name)
        for box, net in ((metal[0], left), (metal[1], right)):
            strips[(x + box.left, box.right - box.left)] = (net, box.moved(x, 0))
        gates.append((x + poly.center().x, x + poly.left, x + poly.right, poly.top, finger.gate))
        activ_top = max(activ_top, activ.top)
        previous = (x, metal[1].center().x - metal[0].center().x, x + activ.right)

    # gate contacts above the row
    contact_y = contact_height(rules, activ_top)
    for _, left, right, top_edge, _ in gates:
        gate_contact(canvas, rules, left, right, top_edge, contact_y)

    # one implant over a PMOS row, so the devices' own pSD leaves no notch
    if polarity == "p":
        implant = sub.bbox(kit.layer(layout, "pSD.drawing"))
        canvas.box("pSD.drawing", implant.left, implant.bottom, implant.right, implant.top)

    # diffusion tracks below the row
    pitch = pad + rules.metal_space
    below = sorted({net for net, _ in strips.values()}, key=lambda net: _first_x(strips, net))
    track_y = {net: -(rules.poly_endcap + rules.metal1_space + pad // 2 + index * pitch) for index, net in enumerate(below)}
    for _, (net, box) in sorted(strips.items()):
        y = track_y[net]
        centre = box.center().x
        canvas.box("Metal1.drawing", box.left, y, box.right, box.bottom)
        via_stack(canvas, rules, centre, y, "Via1", "Via1")

    # gate tracks above the row
    above = []
    for *_, net in gates:
        if net not in above:
            above.append(net)
    first_gate_track = contact_y + pad // 2 + rules.metal_space + pad // 2
    gate_y = {net: first_gate_track + index * pitch for index, net in enumerate(above)}
    for centre, *_, net in gates:
        canvas.box("Metal2.drawing", centre - wire // 2, contact_y - pad // 2, centre + wire // 2, gate_y[net] + pad // 2)
        via_stack(canvas, rules, centre, gate_y[net], "Via2", "Via2")

    # the row into the top cell, and its ring
    origin_trans = db.Trans(int(origin[0]), int(origin[1]))
    content = guard.content_box(sub).transformed(origin_trans)
    placed = top.insert(db.CellInstArray(sub.cell_index(), origin_trans))
    placed.flatten(1)
    layout.delete_cell(sub.cell_index())
    ring = guard.ring(top, RINGS[polarity], content, RAILS[polarity], [finger.name for finger in fingers], rules=rules)

    # track extents in the top cell, open to the right of the ring
    left_edge = ring.outer[0]
    tracks = {}
    xs = {net: [box.center().x for n, box in strips.values() if n == net] for net in below}
    for net, y in track_y.items():
        tracks.setdefault(net, []).append(("Metal2", origin[1] + y, origin[0] + min(xs[net]) - pad // 2))
    for net, y in gate_y.items():
        xs_gate = [centre for centre, *_, gate_net in gates if gate_net == net]
        tracks.setdefault(net, []).append(("Metal3", origin[1] + y, origin[0] + min(xs_gate) - pad // 2))
    extent = db.Box(left_edge, ring.outer[1], ring.outer[2], max(ring.outer[3], origin[1] + max(gate_y.values()) + pad // 2))
    if polarity == "p":
        extent = extent.enlarged(snap_up(rules.nwell_over_tie, 10), snap_up(rules.nwell_over_tie, 10))
    return Group(extent, tracks, ring, list(zip(fingers, sides)))


def _first_x(strips, net):
    return min(box.left for n, box in strips.values() if n == net)
