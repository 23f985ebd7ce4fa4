"""Sampling switches with half-size dummies"""

from dataclasses import dataclass, field

import klayout.db as db

from quagen import kit
from quagen.draw import GRID, Canvas, Rules, contact_height, gate_contact, snap_up, unique_boxes, via_stack
from quagen.primitives import guard

DEVICES = {"n": "nmos", "p": "pmos"}

# Terminal wiring is kept this far from gate wiring, so that its coupling to CK and CKB stays small.
BRIDGE_GAP = 300
TERMINAL_GAP = 3000


@dataclass
class Switch:
    cell: db.Cell
    rings: list
    ports: dict = field(default_factory=dict)


def dummy_width(width):
    """Width in um of the dummies of a switch that is width um wide: half of it, on the drawing grid.

    The least width is the kit's Activ width rule, so the narrowest switch is twice that.
    """
    steps = width * 1000 / (2 * GRID)
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"a {width} um switch would have dummies off the {GRID} nm grid, which the PCell rounds down")
    half = round(steps) * GRID / 1000
    least = kit.rule("Act_a")
    if half < least:
        raise ValueError(f"a {width} um switch has dummies of {half} um, under the kit's least width (Act_a, {least} um)")
    return half


def _row(layout, name, polarity, width, length, pitch, centre, left_x, right_x, rules):
    """Dummy, switch and dummy in a subcell, gates contacted on top and terminals bridged below.

    The dummies are half as wide as the switch and share its length. Gate n is centred at
    x = n pitch + centre. The A bridge joins both terminals of the left dummy and the switch's
    left terminal; the B bridge does the same on the right. Returns the subcell, the gate pads
    (x, y, role) and the bridge vias.
    """
    row = layout.create_cell(name)
    canvas = Canvas(row)
    device = DEVICES[polarity]
    half = dummy_width(width)
    parts = [("dummy_a", half), ("main", width), ("dummy_b", half)]

    pad, wire = rules.pad, rules.wire
    gates, strips = [], []
    for index, (role, size) in enumerate(parts):
        pcell = kit.pcell(layout, device, w=size, l=length, ng=1)
        activ = pcell.bbox(kit.layer(layout, "Activ.drawing"))
        poly = pcell.bbox(kit.layer(layout, "GatPoly.drawing"))

        # Centre each gate on the pitch rather than each device's edge. Dummies narrower than
        # their contacts are wider than the switch, and the stubs of both rows must stay evenly spaced.
        x = index * pitch + centre - poly.center().x
        instance = canvas.place(pcell, x, 0)
        instance.set_property("role", role)
        metal = unique_boxes(pcell, "Metal1.drawing")
        if len(metal) != 2:
            raise kit.KitError(f"the {device} PCell drew {len(metal)} Metal1 shapes, not a source and a drain")
        strips.append([box.moved(x, 0) for box in metal])

        # gate contact above the channel
        centre_y = contact_height(rules, activ.top)
        centre_x = gate_contact(canvas, rules, x + poly.left, x + poly.right, poly.top, centre_y)
        gates.append((centre_x, centre_y, role))

    # one implant over the row, so the devices' own pSD leaves no notch
    if polarity == "p":
        implant = row.bbox(kit.layer(layout, "pSD.drawing"))
        canvas.box("pSD.drawing", implant.left, implant.bottom, implant.right, implant.top)

    # bridges under the row
    bottom = -(rules.poly_endcap + BRIDGE_GAP + pad)
    nets = {"A": [strips[0][0], strips[0][1], strips[1][0]], "B": [strips[1][1], strips[2][0], strips[2][1]]}
    vias = {}
    for net, via_x in (("A", left_x), ("B", right_x)):
        boxes = nets[net]
        left = min(min(box.left for box in boxes), via_x - pad // 2)
        right = max(max(box.right for box in boxes), via_x + pad // 2)
        canvas.box("Metal1.drawing", left, bottom, right, bottom + pad)
        for box in boxes:
            canvas.box("Metal1.drawing", box.left, bottom, box.right, box.top)
        via_stack(canvas, rules, via_x, bottom + pad // 2, "Via1", "Via1")
        vias[net] = (via_x, bottom + pad // 2)
    return row, gates, vias


def _pitch(layout, width, length, pmos, rules):
    """Device pitch in a row and the row's width.

    With a PMOS row the two rows are offset by half a pitch, so the gate stubs of both rows
    interleave and each pair must clear one another. A device narrower than its contacts is drawn
    with wider diffusion under them, so the widest device of either row sets the pitch.
    """
    devices = ["nmos", "pmos"] if pmos else ["nmos"]
    activ = max(kit.pcell(layout, device, w=size, l=length, ng=1).bbox(kit.layer(layout, "Activ.drawing")).width()
                for device in devices for size in (width, dummy_width(width)))
    stubs = 2 * (rules.wire + rules.metal_space) if pmos else rules.wire + rules.metal_space
    pitch = snap_up(max(activ + rules.activ_space, stubs), 20)
    return pitch, 2 * pitch + activ


def switch(layout, name, width=1.0, length=0.13, pmos=True):
    """A transmission gate (pmos=True) or the NMOS-only switch, with a half-size dummy on each side.

    Main NMOS gate on CK with its dummies on CKB; main PMOS gate on CKB with its dummies on CK.
    Every dummy has its source and drain on the terminal that it sits beside.
    """
    rules = Rules()
    pitch, span = _pitch(layout, width, length, pmos, rules)
    centre = (span - 2 * pitch) // 2
    top = layout.create_cell(name)
    canvas = Canvas(top)
    pad, wire = rules.pad, rules.wire
    margin = pad + rules.metal_space
    shift = pitch // 2 if pmos else 0
    a_x = -TERMINAL_GAP
    b_x = span + shift + TERMINAL_GAP
    rings, gate_pads = [], []

    # NMOS row and its ring
    nrow, ngates, nvias = _row(layout, f"{name}_nrow", "n", width, length, pitch, centre, a_x, b_x, rules)
    ninstance = canvas.place(nrow)
    nbox = guard.content_box(nrow)
    nring = guard.ring(top, "ptap", nbox, "VSS", [f"n.{role}" for *_, role in ngates], rules=rules)
    rings.append(nring)
    roles = {"main": "CK", "dummy_a": "CKB", "dummy_b": "CKB"}
    gate_pads += [(x, y, roles[role], +1) for x, y, role in ngates]

    # gate tracks above the ring
    track_ck = nring.outer[3] + margin
    track_ckb = track_ck + wire + rules.metal_space + 2 * rules.enclosure
    tracks = {"CK": track_ck, "CKB": track_ckb}
    upper = track_ckb + wire // 2

    # PMOS row, mirrored so its gates face the tracks, in its own N-well ring
    if pmos:
        prow, pgates, pvias = _row(layout, f"{name}_prow", "p", width, length, pitch, centre, a_x - shift, b_x - shift, rules)
        local = guard.content_box(prow)
        below = guard.clearance("ntap", rules) + snap_up(rules.cont + 2 * rules.cont_in_activ, 10) \
            + snap_up(rules.nwell_over_tie, 10)
        lift = upper + margin + below + local.top
        ptrans = db.Trans(db.Trans.M0, shift, lift)
        pinstance = top.insert(db.CellInstArray(prow.cell_index(), ptrans))
        pbox = local.transformed(ptrans)
        pring = guard.ring(top, "ntap", pbox, "VDD", [f"p.{role}" for *_, role in pgates], rules=rules)
        rings.append(pring)
        proles = {"main": "CKB", "dummy_a": "CK", "dummy_b": "CK"}
        for x, y, role in pgates:
            point = ptrans * db.Point(x, y)
            gate_pads.append((point.x, point.y, proles[role], -1))
        pvias = {net: ptrans * db.Point(*point) for net, point in pvias.items()}

    # gate stubs on Metal2 and tracks on Metal3
    for x, y, net, _ in gate_pads:
        track = tracks[net]
        low, high = sorted((y, track))
        canvas.box("Metal2.drawing", x - wire // 2, low - pad // 2, x + wire // 2, high + pad // 2)
        via_stack(canvas, rules, x, track, "Via2", "Via2")
    xs = [x for x, *_ in gate_pads]
    for net, track in tracks.items():
        canvas.box("Metal3.drawing", min(xs) - pad // 2, track - wire // 2, max(xs) + pad // 2, track + wire // 2)
        canvas.label("Metal3", net, min(xs) - pad // 2, track - wire // 2, min(xs) + pad // 2, track + wire // 2)

    # terminals on Metal2
    for net, via_x in (("A", a_x), ("B", b_x)):
        low = nvias[net][1] - pad // 2
        high = pvias[net].y + pad // 2 if pmos else low + 2 * pad
        canvas.box("Metal2.drawing", via_x - wire // 2, low, via_x + wire // 2, high)
        canvas.label("Metal2", net, via_x - wire // 2, low, via_x + wire // 2, low + pad)

    # supplies on the rings
    for item in rings:
        left, bottom, _, top_edge = item.outer
        band = item.inner[1] - bottom
        low = bottom if item.kind == "ptap" else top_edge - band
        canvas.label("Metal1", item.net, left, low, left + 4 * pad, low + band)

    # rows into the top cell, so the GDS has one top cell over the PCells
    ninstance.flatten(1)
    layout.delete_cell(nrow.cell_index())
    if pmos:
        pinstance.flatten(1)
        layout.delete_cell(prow.cell_index())
    ports = ["A", "B", "CK", "CKB"] + (["VDD"] if pmos else []) + ["VSS"]
    return Switch(top, rings, {port: port for port in ports})
