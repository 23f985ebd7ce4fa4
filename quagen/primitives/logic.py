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
    return group


class Crossings:
    """Heights taken in the channel by Metal5 and TopMetal1 shapes that cross it.

    Each shape is taken as crossing the whole channel, so two of one layer never meet.
    """

    def __init__(self):
        self.taken = {"Metal5": [], "TopMetal1": []}
        self.space = {"Metal5": kit.rule_dbu("Mn_b"), "TopMetal1": kit.rule_dbu("TM1_b")}

    def free(self, layer, y, half):
        space = self.space[layer]
        return all(y + half + space <= low or y - half - space >= high for low, high in self.taken[layer])

    def take(self, layer, y, half):
        self.taken[layer].append((y - half, y + half))

    def nearest(self, wants, low, high, preferred, step=10):
        """The free height nearest preferred within [low, high] for shapes wants = [(layer, half)]."""
        preferred = min(max(preferred, low), high)
        reach = max(preferred - low, high - preferred)
        for offset in range(0, reach + step, step):
            for y in (preferred - offset, preferred + offset):
                y -= y % step
                if low <= y <= high and all(self.free(layer, y, half) for layer, half in wants):
                    for layer, half in wants:
                        self.take(layer, y, half)
                    return y
        raise NetlistError("no free height for a strap across the channel")


def pack_columns(intervals, space):
    """Columns for intervals [(key, low, high)], each in the first column it fits without touching
    another's; returns key -> column index (the left-edge channel algorithm)."""
    ends, index = [], {}
    for key, low, high in sorted(intervals, key=lambda item: (item[1], item[2], str(item[0]))):
        for column, end in enumerate(ends):
            if end + space <= low:
                ends[column] = high
                index[key] = column
                break
        else:
            index[key] = len(ends)
            ends.append(high)
    return index


def _sides_of(capacitors, used, heights, margin, layout):
    """Each capacitor over the stack that uses its top plate's net, or the lower one, and the
    drawn PCell, its height on its side and the side."""
    placed, filled = [], {"left": 0, "right": 0}
    order = sorted(capacitors, key=lambda device: (-device.width * device.length, device.name))
    for device in order:
        cell = kit.pcell(layout, "cmim", w=device.width, l=device.length)
        plate = cell.bbox(kit.layer(layout, "Metal5.drawing"))
        sides = [side for side in ("left", "right") if device.nets[0] in used[side]] or ["left", "right"]
        roomy = [side for side in sides if filled[side] + plate.height() <= heights[side]]
        side = min(roomy or ["left", "right"], key=lambda name: (filled[name], name))
        placed.append((device, cell, plate, side, filled[side]))
        filled[side] += plate.height() + margin
        used[side] |= set(device.nets)
    return placed


def draw(name, ports, devices, rules=None, row_fingers=ROW_FINGERS):
    """A cell of gate rows in two stacks with Metal4 columns between them, and the MIM capacitors
    over the stacks.

    The left stack's tracks run right to columns of their own, and the right stack is mirrored so
    that its tracks run left to columns of their own, right of the left ones, so no two tracks
    meet. Nets whose spans on one side don't meet share a column. A net used by both stacks has a
    column on each side, joined by a Metal5 bridge across the channel. The capacitors' plates are
    strapped on Metal5 and TopMetal1 across to the columns at heights of their own. Every port is
    labelled on its column. Returns the layout, its top cell and the rings.
    """
    rules = rules or Rules()
    layout = kit.new_layout()
    top = layout.create_cell(name)
    canvas = Canvas(top)
    margin = snap_up(max(kit.rule_dbu("NW_b1"), kit.rule_dbu("NW_d1")) + rules.pad, 10)
    half_pad = rules.pad // 2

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

    # heights: each row's shift, its tracks and its ring's joint to the rail column
    reach = {}
    shifts = []
    stack_top = {}
    for side, rows in stacks.items():
        y = 0
        for scratch, group in rows:
            shift = y - group.box.bottom
            shifts.append((side, scratch, group, shift))
            for net, items in group.tracks.items():
                reach.setdefault((side, net), []).extend(track_y + shift for _, track_y, _ in items)
            reach.setdefault((side, group.ring.net), []).append(group.ring.outer[1] + shift - margin // 2)
            y = group.box.top + shift + margin
        stack_top[side] = y - margin
    used = {side: {net for (where, net) in reach if where == side} for side in stacks}

    # capacitors over the stacks, each strapped at heights free across the channel
    tab = snap_up(kit.rule_dbu("TM1_a"), 10)
    cut = kit.rule_dbu("TV1_a")
    island = cut // 2 + kit.rule_dbu("TV1_c")
    landing = max(tab // 2, cut // 2 + kit.rule_dbu("TV1_d"))
    crossings = Crossings()
    capacitors = _sides_of([device for device in devices if device.kind == "c"], used,
                           {side: max(stack_top.values()) for side in stacks}, margin, layout)
    straps = []
    for device, cell, plate, side, base in capacitors:
        top_net, bottom_net = device.nets
        top_plate = cell.bbox(kit.layer(layout, "TopMetal1.drawing"))
        shift = base - plate.bottom
        low, high = top_plate.bottom + shift + tab // 2, top_plate.top + shift - tab // 2
        top_y = crossings.nearest([("TopMetal1", tab // 2), ("Metal5", island)], low, high, high)
        low, high = plate.bottom + shift + half_pad, plate.top + shift - half_pad
        bottom_y = crossings.nearest([("Metal5", half_pad)], low, high, low)
        reach.setdefault((side, top_net), []).append(top_y)
        reach.setdefault((side, bottom_net), []).append(bottom_y)
        straps.append((device, cell, plate, top_plate, side, shift, top_y, bottom_y))

    # Metal5 bridges for nets on both sides, near where both columns already run
    bridges = []
    for net in sorted(used["left"] & used["right"]):
        spans = [(min(reach[(side, net)]), max(reach[(side, net)])) for side in stacks]
        low, high = max(span[0] for span in spans), min(span[1] for span in spans)
        floor, ceiling = min(span[0] for span in spans), max(span[1] for span in spans)
        y = crossings.nearest([("Metal5", half_pad)], floor, ceiling + 20 * margin, (low + high) // 2)
        for side in stacks:
            reach[(side, net)].append(y)
        bridges.append((net, y))

    # columns: the left stack's, then the right stack's, nets apart in height sharing one
    pitch = rules.wire + rules.metal_space
    channel = max(group.box.right for _, group in stacks["left"]) + margin
    column_x = {}
    first = 0
    for side in stacks:
        spans = [(key, min(ys) - half_pad, max(ys) + half_pad) for key, ys in reach.items() if key[0] == side]
        index = pack_columns(spans, kit.rule_dbu("Mn_b"))
        for key, column in index.items():
            column_x[key] = channel + (first + column) * pitch
        first += max(index.values()) + 1
    channel_right = max(column_x.values()) + margin

    # rows into the top cell
    groups = []
    for side, scratch, group, shift in shifts:
        if side == "right":
            trans = db.Trans(db.Trans.M90, channel_right + group.box.right, shift)
        else:
            trans = db.Trans(0, shift)
        top.insert(db.CellInstArray(scratch.cell_index(), trans)).flatten(1)
        layout.delete_cell(scratch.cell_index())
        placed = _placed(group, trans)
        placed.side = side
        groups.append(placed)

    # tracks out to their columns
    for group in groups:
        for net, items in group.tracks.items():
            x = column_x[(group.side, net)]
            for metal, track_y, start in items:
                low, high = (start, x + half_pad) if group.side == "left" else (x - half_pad, start)
                canvas.box(f"{metal}.drawing", low, track_y - rules.wire // 2, high, track_y + rules.wire // 2)
                via_stack(canvas, rules, x, track_y, "Via2" if metal == "Metal2" else "Via3", "Via3")

    # rings to their rail columns, below each ring where no track runs
    for group in groups:
        ring = group.ring
        band = ring.inner[1] - ring.outer[1]
        joint_y = ring.outer[1] - margin // 2
        x = column_x[(group.side, ring.net)]
        if group.side == "right":
            canvas.box("Metal1.drawing", ring.outer[0], joint_y - band // 2, ring.outer[0] + band, ring.outer[1])
            canvas.box("Metal1.drawing", x - half_pad, joint_y - band // 2, ring.outer[0] + band, joint_y + band // 2)
        else:
            canvas.box("Metal1.drawing", ring.outer[2] - band, joint_y - band // 2, ring.outer[2], ring.outer[1])
            canvas.box("Metal1.drawing", ring.outer[2] - band, joint_y - band // 2, x + half_pad, joint_y + band // 2)
        via_stack(canvas, rules, x, joint_y, "Via1", "Via3")

    # capacitors, the left ones ending where the channel starts and the right ones starting where
    # it ends, their bottom plates strapped on Metal5 and their top plates on TopMetal1
    for device, cell, plate, top_plate, side, shift, top_y, bottom_y in straps:
        top_net, bottom_net = device.nets
        cap_x = channel - margin - plate.right if side == "left" else channel_right - plate.left
        canvas.place(cell, cap_x, shift)
        plate = plate.moved(cap_x, shift)
        top_plate = top_plate.moved(cap_x, shift)
        x = column_x[(side, bottom_net)]
        if side == "left":
            canvas.box("Metal5.drawing", plate.right - 10, bottom_y - half_pad, x + half_pad, bottom_y + half_pad)
        else:
            canvas.box("Metal5.drawing", x - half_pad, bottom_y - half_pad, plate.left + 10, bottom_y + half_pad)
        via_stack(canvas, rules, x, bottom_y, "Via4", "Via4")
        x = column_x[(side, top_net)]
        if side == "left":
            canvas.box("TopMetal1.drawing", top_plate.right - tab, top_y - tab // 2, x + landing, top_y + tab // 2)
        else:
            canvas.box("TopMetal1.drawing", x - landing, top_y - tab // 2, top_plate.left + tab, top_y + tab // 2)
        canvas.box("TopVia1.drawing", x - cut // 2, top_y - cut // 2, x + cut - cut // 2, top_y + cut - cut // 2)
        canvas.box("Metal5.drawing", x - island, top_y - island, x + island, top_y + island)
        via_stack(canvas, rules, x, top_y, "Via4", "Via4")

    # bridges
    for net, y in bridges:
        left_x, right_x = column_x[("left", net)], column_x[("right", net)]
        canvas.box("Metal5.drawing", left_x - half_pad, y - half_pad, right_x + half_pad, y + half_pad)
        for x in (left_x, right_x):
            via_stack(canvas, rules, x, y, "Via4", "Via4")

    # columns and port labels, each port on its lowest column
    labelled = set()
    for (side, net), ys in sorted(reach.items(), key=lambda item: (item[0][0] != "left", item[0][1])):
        x = column_x[(side, net)]
        low, high = min(ys) - half_pad, max(ys) + half_pad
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
