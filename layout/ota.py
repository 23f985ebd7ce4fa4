"""OTA cell"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402

from quagen import kit  # noqa: E402
from quagen.draw import Canvas, Rules, snap_up, via_stack  # noqa: E402
from quagen.primitives import guard, matched  # noqa: E402
from quagen.primitives.matched import Finger  # noqa: E402

NAME = "ota"
PORTS = ["INP", "INN", "OUT", "IBIAS", "VCM", "EN", "VDD", "VSS"]
MILLER_SIDE = 33.0

# Column order in the channel: the high-impedance N1 and OUT sit between quiet nets, away from
# the mirror node N3 and the inputs, because neighbouring columns couple tens of fF.
COLUMNS = ["INP", "INN", "VBN", "N3", "VSS", "N1", "VDD", "OUT", "VCM", "D1", "D2", "TAIL", "SP", "N7", "IBIAS",
           "ENB", "NI", "EN"]
COLUMN_GAP = 1.0

# input pair, ABBA; short, wide fingers leak least into INN per um2 of gate
PAIR = [Finger("M1A", "D1", "INN", "TAIL", 0.8, 0.37), Finger("M2A", "D2", "INP", "TAIL", 0.8, 0.37),
        Finger("M2B", "D2", "INP", "TAIL", 0.8, 0.37), Finger("M1B", "D1", "INN", "TAIL", 0.8, 0.37)]

# cascode of the pair, ABBA, all gates on N3
PAIR_CASCODE = [Finger("M1CA", "N3", "N3", "D1", 2.0, 1.0), Finger("M2CA", "N1", "N3", "D2", 2.0, 1.0),
                Finger("M2CB", "N1", "N3", "D2", 2.0, 1.0), Finger("M1CB", "N3", "N3", "D1", 2.0, 1.0)]

# NMOS mirror from VBN: bias diode, tail (2 fingers) and output sink (6 fingers), centred on the diode
SINK = matched.mirror("VBN", {"TAIL": 2, "N7": 6}, 1.0, 4.0, "VBN", "VSS", name="MB")
DIODE, TAIL_A, TAIL_B, SINK_A, SINK_B, SINK_C, SINK_D, SINK_E, SINK_F = SINK
MIRROR = [SINK_A, SINK_B, TAIL_A, SINK_C, DIODE, SINK_D, TAIL_B, SINK_E, SINK_F]

# cascode of the sink, and the stacked diode that biases it
CASCODE = [Finger(f"MC7{index}", "OUT", "IBIAS", "N7", 1.0, 4.0) for index in "ABCDEF"] + \
    [Finger("MB2", "IBIAS", "IBIAS", "VBN", 1.0, 4.0)]

# PMOS mirror load and output device (6 fingers), the mirror at the centre
OUTPUT = [Finger(f"M6{index}", "OUT", "N1", "SP", 2.0, 4.0) for index in "ABCDEF"]
LOAD = OUTPUT[:3] + [Finger("M3", "N3", "N3", "SP", 4.0, 8.0), Finger("M4", "N1", "N3", "SP", 4.0, 8.0)] + OUTPUT[3:]

# sleep switches and the EN inverter, whose NMOS is a stack of two
NSWITCH = [Finger("MINA", "ENB", "EN", "NI", 0.3, 0.13), Finger("MINB", "NI", "EN", "VSS", 0.3, 0.13),
           Finger("MST", "TAIL", "ENB", "VCM", 0.3, 0.13), Finger("MSD1", "D1", "ENB", "VCM", 0.3, 0.13),
           Finger("MSD2", "D2", "ENB", "VCM", 0.3, 0.13), Finger("MON", "OUT", "ENB", "VCM", 0.5, 0.13),
           Finger("MSB", "VBN", "ENB", "VSS", 0.3, 0.13), Finger("MSC", "IBIAS", "ENB", "VSS", 0.3, 0.13)]
PSWITCH = [Finger("MIP", "ENB", "EN", "VDD", 0.3, 0.13), Finger("MSH", "SP", "ENB", "VDD", 1.0, 1.0),
           Finger("MOP", "OUT", "EN", "VCM", 0.5, 0.13)]

ROWS = [("mirror", "n", MIRROR, True), ("cascode", "n", CASCODE, True), ("pair", "n", PAIR, True),
        ("pair_cascode", "n", PAIR_CASCODE, True), ("nswitch", "n", NSWITCH, False), ("pswitch", "p", PSWITCH, False),
        ("load", "p", LOAD, True)]


def _moved(group, dx, dy):
    group.box = group.box.moved(dx, dy)
    group.tracks = {net: [(metal, y + dy, x + dx) for metal, y, x in items] for net, items in group.tracks.items()}
    ring = group.ring
    ring.outer = [ring.outer[0] + dx, ring.outer[1] + dy, ring.outer[2] + dx, ring.outer[3] + dy]
    ring.inner = [ring.inner[0] + dx, ring.inner[1] + dy, ring.inner[2] + dx, ring.inner[3] + dy]
    return group


def _column_rank(net):
    return (COLUMNS.index(net), net) if net in COLUMNS else (len(COLUMNS), net)


def build(folder=Path("build/gds")):
    layout = kit.new_layout()
    rules = Rules()
    top = layout.create_cell(NAME)
    canvas = Canvas(top)
    margin = snap_up(max(kit.rule_dbu("NW_b1"), kit.rule_dbu("NW_d1")) + rules.pad, 10)

    # rows, stacked from the bottom
    groups, rings, y = [], [], 0
    for label, polarity, fingers, dummies in ROWS:
        shortest = matched.shortest_shared(layout, polarity, rules)
        row_fingers = matched.with_dummies(fingers, polarity, shortest) if dummies else fingers
        scratch = layout.create_cell(f"{label}_scratch")
        group = matched.row(scratch, label, polarity, row_fingers, rules=rules)
        dy = y - group.box.bottom
        top.insert(db.CellInstArray(scratch.cell_index(), db.Trans(0, dy))).flatten(1)
        layout.delete_cell(scratch.cell_index())
        groups.append(_moved(group, 0, dy))
        rings.append(group.ring)
        y = group.box.top + margin

    # one Metal4 column a net, right of the rows
    nets = sorted({net for group in groups for net in group.tracks} | {"VDD", "VSS"}, key=_column_rank)
    pitch = rules.wire + snap_up(max(rules.metal_space, COLUMN_GAP * 1000), 10)
    channel = max(group.box.right for group in groups) + margin
    column_x = {net: channel + index * pitch for index, net in enumerate(nets)}
    reach = {net: [] for net in nets}

    # tracks out to their columns
    for group in groups:
        for net, items in group.tracks.items():
            for metal, track_y, start in items:
                x = column_x[net]
                canvas.box(f"{metal}.drawing", start, track_y - rules.wire // 2, x + rules.pad // 2, track_y + rules.wire // 2)
                via_stack(canvas, rules, x, track_y, "Via2" if metal == "Metal2" else "Via3", "Via3")
                reach[net].append(track_y)

    # rings to their rail columns, below each ring where no track runs
    for group in groups:
        ring = group.ring
        band = ring.inner[1] - ring.outer[1]
        joint_y = ring.outer[1] - margin // 2
        x = column_x[ring.net]
        canvas.box("Metal1.drawing", ring.outer[2] - band, joint_y - band // 2, ring.outer[2], ring.outer[1])
        canvas.box("Metal1.drawing", ring.outer[2] - band, joint_y - band // 2, x + rules.pad // 2, joint_y + band // 2)
        via_stack(canvas, rules, x, joint_y, "Via1", "Via3")
        reach[ring.net].append(joint_y)

    # Miller capacitor right of the channel: bottom plate on OUT, top plate on N1
    cap = kit.pcell(layout, "cmim", w=MILLER_SIDE, l=MILLER_SIDE)
    plate = cap.bbox(kit.layer(layout, "Metal5.drawing"))
    top_plate = cap.bbox(kit.layer(layout, "TopMetal1.drawing"))
    cap_x = max(column_x.values()) + margin - plate.left
    cap_y = (groups[0].box.bottom + groups[-1].box.top) // 2 - plate.height() // 2 - plate.bottom
    canvas.place(cap, cap_x, cap_y)
    plate = plate.moved(cap_x, cap_y)
    top_plate = top_plate.moved(cap_x, cap_y)

    tab = snap_up(kit.rule_dbu("TM1_a"), 10)
    out_y = plate.bottom + tab // 2
    canvas.box("Metal5.drawing", column_x["OUT"] - rules.pad // 2, out_y - rules.pad // 2, plate.left + 10, out_y + rules.pad // 2)
    via_stack(canvas, rules, column_x["OUT"], out_y, "Via4", "Via4")
    reach["OUT"].append(out_y)

    n1_y = top_plate.top - tab // 2
    cut = kit.rule_dbu("TV1_a")
    cut_in_metal5 = kit.rule_dbu("TV1_c")
    cut_in_top = kit.rule_dbu("TV1_d")
    x = column_x["N1"]
    island = cut // 2 + cut_in_metal5
    landing = max(tab // 2, cut // 2 + cut_in_top)
    canvas.box("TopMetal1.drawing", x - landing, n1_y - tab // 2, top_plate.left + tab, n1_y + tab // 2)
    canvas.box("TopVia1.drawing", x - cut // 2, n1_y - cut // 2, x + cut - cut // 2, n1_y + cut - cut // 2)
    canvas.box("Metal5.drawing", x - island, n1_y - island, x + island, n1_y + island)
    via_stack(canvas, rules, x, n1_y, "Via4", "Via4")
    reach["N1"].append(n1_y)

    # columns and port labels
    for net, ys in reach.items():
        x = column_x[net]
        low, high = min(ys) - rules.pad // 2, max(ys) + rules.pad // 2
        canvas.box("Metal4.drawing", x - rules.wire // 2, low, x + rules.wire // 2, high)
        if net in PORTS:
            canvas.label("Metal4", net, x - rules.wire // 2, low, x + rules.wire // 2, low + rules.pad)
    missing = [port for port in PORTS if port not in reach]
    if missing:
        raise AssertionError(f"ports {missing} have no column")

    guard.write_cell(top, rings, folder)


if __name__ == "__main__":
    build()
