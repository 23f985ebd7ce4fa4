"""Gate rows from a transistor netlist"""

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from quagen import kit
from quagen.draw import Canvas, Rules, snap_up, via_stack
from quagen.primitives import guard, matched
from quagen.primitives.matched import Finger

KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "cap_cmim": "c"}
BULKS = {"n": "VSS", "p": "VDD"}
ROW_FINGERS = 12
LONG = 5.0


class NetlistError(ValueError):
    """The netlist can't be read or holds something a gate row can't draw."""


@dataclass(frozen=True)
class Device:
    """One transistor or MIM capacitor of a flattened netlist, its size in um."""

    name: str
    kind: str
    nets: tuple
    width: float
    length: float


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError("a continuation line comes first")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def _size(fields, key, where):
    for field in fields:
        match = re.fullmatch(rf"{key}=([\d.eE+-]+)u", field, re.I)
        if match:
            return float(match.group(1))
    raise NetlistError(f"{where} gives no {key} in um")


def read_subckts(text):
    """Every .subckt of a netlist: its ports and its instance lines."""
    subckts, current = {}, None
    for line in _lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {fields[1]} opens inside .subckt {current}")
            current = fields[1]
            subckts[current] = {"ports": fields[2:], "lines": []}
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            subckts[current]["lines"].append(fields)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return subckts


def flatten(text, top):
    """The devices of one subckt with every subcircuit expanded, nets named by their path."""
    subckts = read_subckts(text)
    if top not in subckts:
        raise NetlistError(f"the netlist has no .subckt {top}")
    devices = []

    def expand(name, nets, prefix, depth):
        if depth > 8:
            raise NetlistError(f"subcircuits nest too deep at {prefix}")
        entry = subckts[name]
        local = dict(zip(entry["ports"], nets))
        for fields in entry["lines"]:
            label = fields[0]
            if label[0].upper() != "X":
                raise NetlistError(f"{name}: {label} is no subcircuit instance, and a gate row draws only PCells")
            params = [field for field in fields[1:] if "=" in field]
            pins = [field for field in fields[1:] if "=" not in field]
            model, pins = pins[-1], pins[:-1]

            def net(pin):
                return local.get(pin, f"{prefix}{pin}" if prefix else pin)

            where = f"{prefix}{label}"
            if model in KINDS:
                kind = KINDS[model]
                count = 2 if kind == "c" else 4
                if len(pins) != count:
                    raise NetlistError(f"{where} has {len(pins)} pins, a {model} has {count}")
                devices.append(Device(where, kind, tuple(net(pin) for pin in pins),
                                      _size(params, "w", where), _size(params, "l", where)))
            elif model in subckts:
                if len(pins) != len(subckts[model]["ports"]):
                    raise NetlistError(f"{where} has {len(pins)} pins, {model} has {len(subckts[model]['ports'])}")
                expand(model, [net(pin) for pin in pins], f"{where}/", depth + 1)
            else:
                raise NetlistError(f"{where} is a {model}, which is neither a subckt nor a kit device")

    expand(top, subckts[top]["ports"], "", 0)
    return subckts[top]["ports"], devices


def read_netlist(path, top):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    return flatten(path.read_text(), top)


def pack(devices, row_fingers=ROW_FINGERS, long=LONG):
    """Rows of fingers in netlist order: NMOS and PMOS apart, long devices in rows of their own.

    A gate's devices stay in one row where they fit, so most of its nets stay local.
    """
    rows = []
    current = {"n": [], "p": []}
    for device in devices:
        if device.kind == "c":
            continue
        drain, gate, source, bulk = device.nets
        if bulk != BULKS[device.kind]:
            raise NetlistError(f"{device.name} has its bulk on {bulk}, and its row's ring is on {BULKS[device.kind]}")
        finger = Finger(device.name, drain, gate, source, device.width, device.length)
        if device.length >= long:
            rows.append((device.kind, [finger]))
            continue
        group = current[device.kind]
        if len(group) >= row_fingers:
            rows.append((device.kind, group))
            current[device.kind] = group = []
        group.append(finger)
    for kind in ("n", "p"):
        if current[kind]:
            rows.append((kind, current[kind]))
    return rows


def _placed(group, trans):
    """A row's extent, tracks and ring carried into the top cell by a shift and an optional mirror."""
    mirrored = trans.is_mirror()
    group.box = group.box.transformed(trans)
    tracks = {}
    for net, items in group.tracks.items():
        tracks[net] = [(metal, (trans * db.Point(x, y)).y, (trans * db.Point(x, y)).x) for metal, y, x in items]
    group.tracks = tracks
    ring = group.ring
    outer = db.Box(*ring.outer).transformed(trans)
    inner = db.Box(*ring.inner).transformed(trans)
    ring.outer = [outer.left, outer.bottom, outer.right, outer.top]
    ring.inner = [inner.left, inner.bottom, inner.right, inner.top]
    group.mirrored = mirrored
    return group


def draw(name, ports, devices, rules=None, row_fingers=ROW_FINGERS):
    """A cell of gate rows in two stacks with Metal4 columns between them, and the MIM capacitors
    right of the right-hand stack.

    The left stack's tracks run right to columns of their own, and the right stack is mirrored so
    that its tracks run left to columns of their own, right of the left ones, so no two tracks
    meet. A net used by both stacks has a column on each side, joined by a Metal5 bridge above the
    rows. Every port is labelled on its column. Returns the layout, its top cell and the rings.
    """
    rules = rules or Rules()
    layout = kit.new_layout()
    top = layout.create_cell(name)
    canvas = Canvas(top)
    margin = snap_up(max(kit.rule_dbu("NW_b1"), kit.rule_dbu("NW_d1")) + rules.pad, 10)

    # rows, drawn apart and split into two stacks of about equal height
    drawn = []
    for index, (polarity, fingers) in enumerate(pack(devices, row_fingers)):
        scratch = layout.create_cell(f"row{index}_scratch")
        group = matched.row(scratch, f"row{index}", polarity, fingers, rules=rules)
        drawn.append((scratch, group))
    total = sum(group.box.height() + margin for _, group in drawn)
    heights, split = 0, len(drawn)
    for index, (_, group) in enumerate(drawn):
        if heights >= total / 2:
            split = index
            break
        heights += group.box.height() + margin
    stacks = {"left": drawn[:split], "right": drawn[split:]}

    # columns: the left stack's nets, then the right stack's; capacitors join the right side
    capacitors = [device for device in devices if device.kind == "c"]
    used = {side: {net for _, group in rows for net in group.tracks} | {"VDD", "VSS"} for side, rows in stacks.items()}
    used["right"] |= {net for device in capacitors for net in device.nets}
    pitch = rules.wire + rules.metal_space
    channel = max(group.box.right for _, group in stacks["left"]) + margin
    column_x = {}
    for side in ("left", "right"):
        nets = used[side]
        for net in [port for port in ports if port in nets] + sorted(nets - set(ports)):
            column_x[(side, net)] = channel + len(column_x) * pitch
    channel_right = max(column_x.values()) + margin
    reach = {key: [] for key in column_x}

    # rows into the top cell
    groups = []
    for side, rows in stacks.items():
        y = 0
        for scratch, group in rows:
            if side == "right":
                trans = db.Trans(db.Trans.M90, channel_right + group.box.right, y - group.box.bottom)
            else:
                trans = db.Trans(0, y - group.box.bottom)
            top.insert(db.CellInstArray(scratch.cell_index(), trans)).flatten(1)
            layout.delete_cell(scratch.cell_index())
            placed = _placed(group, trans)
            placed.side = side
            groups.append(placed)
            y = placed.box.top + margin

    # tracks out to their columns
    for group in groups:
        for net, items in group.tracks.items():
            key = (group.side, net)
            x = column_x[key]
            for metal, track_y, start in items:
                low, high = (start, x + rules.pad // 2) if group.side == "left" else (x - rules.pad // 2, start)
                canvas.box(f"{metal}.drawing", low, track_y - rules.wire // 2, high, track_y + rules.wire // 2)
                via_stack(canvas, rules, x, track_y, "Via2" if metal == "Metal2" else "Via3", "Via3")
                reach[key].append(track_y)

    # rings to their rail columns, below each ring where no track runs
    for group in groups:
        ring = group.ring
        band = ring.inner[1] - ring.outer[1]
        joint_y = ring.outer[1] - margin // 2
        key = (group.side, ring.net)
        x = column_x[key]
        if group.side == "right":
            canvas.box("Metal1.drawing", ring.outer[0], joint_y - band // 2, ring.outer[0] + band, ring.outer[1])
            canvas.box("Metal1.drawing", x - rules.pad // 2, joint_y - band // 2, ring.outer[0] + band, joint_y + band // 2)
        else:
            canvas.box("Metal1.drawing", ring.outer[2] - band, joint_y - band // 2, ring.outer[2], ring.outer[1])
            canvas.box("Metal1.drawing", ring.outer[2] - band, joint_y - band // 2, x + rules.pad // 2, joint_y + band // 2)
        via_stack(canvas, rules, x, joint_y, "Via1", "Via3")
        reach[key].append(joint_y)

    # capacitors right of the right-hand stack, strapped to the right-hand columns
    right = max(group.box.right for group in groups) + margin
    bottom = min(group.box.bottom for group in groups)
    ceiling = max(group.box.top for group in groups)
    if capacitors:
        ceiling = max(ceiling, _capacitors(canvas, rules, capacitors,
                                           {net: x for (side, net), x in column_x.items() if side == "right"},
                                           {net: ys for (side, net), ys in reach.items() if side == "right"},
                                           right, bottom, margin))

    # Metal5 bridges above the rows and capacitors for nets on both sides
    bridge_pitch = snap_up(max(kit.rule_dbu("Mn_a"), rules.pad) + kit.rule_dbu("Mn_b"), 10)
    bridge_y = ceiling + margin
    for net in sorted(used["left"] & used["right"]):
        left_x, right_x = column_x[("left", net)], column_x[("right", net)]
        canvas.box("Metal5.drawing", left_x - rules.pad // 2, bridge_y - rules.pad // 2, right_x + rules.pad // 2, bridge_y + rules.pad // 2)
        for x, side in ((left_x, "left"), (right_x, "right")):
            via_stack(canvas, rules, x, bridge_y, "Via4", "Via4")
            reach[(side, net)].append(bridge_y)
        bridge_y += bridge_pitch

    # columns and port labels, each port on its first column
    labelled = set()
    for (side, net), ys in reach.items():
        if not ys:
            raise NetlistError(f"net {net} reaches no row or capacitor on the {side}")
        x = column_x[(side, net)]
        low, high = min(ys) - rules.pad // 2, max(ys) + rules.pad // 2
        canvas.box("Metal4.drawing", x - rules.wire // 2, low, x + rules.wire // 2, high)
        if net in ports and net not in labelled:
            canvas.label("Metal4", net, x - rules.wire // 2, low, x + rules.wire // 2, low + rules.pad)
            labelled.add(net)
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise NetlistError(f"ports {missing} reach no device")
    return layout, top, rings_of(groups)


def rings_of(groups):
    return [group.ring for group in groups]


def _capacitors(canvas, rules, capacitors, column_x, reach, left, bottom, margin):
    """Each MIM with its bottom plate strapped on Metal5 and its top plate on TopMetal1 to the
    columns of its nets, the straps crossing the channel at heights of their own."""
    layout = canvas.layout
    tab = snap_up(kit.rule_dbu("TM1_a"), 10)
    cut = kit.rule_dbu("TV1_a")
    cut_in_metal5 = kit.rule_dbu("TV1_c")
    cut_in_top = kit.rule_dbu("TV1_d")
    island = cut // 2 + cut_in_metal5
    landing = max(tab // 2, cut // 2 + cut_in_top)
    y = bottom
    for device in capacitors:
        top_net, bottom_net = device.nets
        cap = kit.pcell(layout, "cmim", w=device.width, l=device.length)
        plate = cap.bbox(kit.layer(layout, "Metal5.drawing"))
        top_plate = cap.bbox(kit.layer(layout, "TopMetal1.drawing"))
        cap_x, cap_y = left - plate.left, y - plate.bottom
        canvas.place(cap, cap_x, cap_y)
        plate = plate.moved(cap_x, cap_y)
        top_plate = top_plate.moved(cap_x, cap_y)

        # bottom plate
        strap_y = plate.bottom + tab // 2
        x = column_x[bottom_net]
        canvas.box("Metal5.drawing", x - rules.pad // 2, strap_y - rules.pad // 2, plate.left + 10, strap_y + rules.pad // 2)
        via_stack(canvas, rules, x, strap_y, "Via4", "Via4")
        reach[bottom_net].append(strap_y)

        # top plate
        strap_y = top_plate.top - tab // 2
        x = column_x[top_net]
        canvas.box("TopMetal1.drawing", x - landing, strap_y - tab // 2, top_plate.left + tab, strap_y + tab // 2)
        canvas.box("TopVia1.drawing", x - cut // 2, strap_y - cut // 2, x + cut - cut // 2, strap_y + cut - cut // 2)
        canvas.box("Metal5.drawing", x - island, strap_y - island, x + island, strap_y + island)
        via_stack(canvas, rules, x, strap_y, "Via4", "Via4")
        reach[top_net].append(strap_y)
        y = plate.top + margin
    return y - margin
