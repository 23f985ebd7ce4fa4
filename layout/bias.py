"""Bias cell"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402

from quagen import kit  # noqa: E402
from quagen.draw import Canvas, Rules, snap_up, via_stack  # noqa: E402
from quagen.primitives import guard, matched  # noqa: E402
from quagen.primitives.matched import Finger  # noqa: E402

NAME = "bias"
PORTS = ["VDD", "VSS", "RUN", "IB1", "IB2", "READY"]
TIMER_SIDE = 13.0

# Column order: the outputs and the core's analog nets on the left, the digital nets on the right,
# with the supplies between the mirror gate VP and the pair's gate VN.
COLUMNS = ["IB1", "IB2", "VP", "VDD", "VN", "VSS", "X", "VG", "VH", "D2", "S", "SU", "T1", "CT", "RB", "RUNB",
           "RUN", "READY"]
COLUMN_GAP = 1.0


def chain(prefix, nets, gate, width, length, suffixes=None):
    """Fingers in series from nets[0] to nets[-1], all on one gate."""
    suffixes = suffixes or [str(index + 1) for index in range(len(nets) - 1)]
    return [Finger(f"{prefix}{suffix}", nets[index], gate, nets[index + 1], width, length)
            for index, suffix in enumerate(suffixes)]


# PMOS mirror from VP, centred on the diode M3 and M5; M4 is two fingers, MO1 and MO2 the outputs
P_UNIT = (1.0, 5.0)
PMIRROR = [Finger("MO1", "IB1", "VP", "VDD", *P_UNIT), Finger("M4A", "VN", "VP", "VDD", *P_UNIT),
           Finger("M3", "VP", "VP", "VDD", *P_UNIT), Finger("M5", "VH", "VP", "VDD", *P_UNIT),
           Finger("M4B", "VN", "VP", "VDD", *P_UNIT), Finger("MO2", "IB2", "VP", "VDD", *P_UNIT)]

# READY timer mirror: diode MTD and two series fingers MTPA, MTPB into CT
PTIMER = chain("MTP", ["CT", "T5", "VDD"], "T1", *P_UNIT, suffixes="BA") + [Finger("MTD", "T1", "T1", "VDD", *P_UNIT)]

# weak-inversion pair: M1 at the centre of the eight fingers of M2
N_UNIT = (1.5, 6.0)
M2 = [Finger(f"M2{letter}", "D2", "VN", "X", *N_UNIT) for letter in "ABCDEFGH"]
PAIR = M2[:4] + [Finger("M1", "VN", "VN", "VSS", *N_UNIT)] + M2[4:]

# fingers on VN that are not matched: the timer's stack MN3 and the start-up sense MD
SENSE = chain("MN3", ["T1", "T2", "T3", "T4", "T6"], "VN", *N_UNIT, suffixes="ABCD") + \
    [Finger(f"MD{letter}", "S", "VN", "VSS", *N_UNIT) for letter in "ABC"]

# self-cascode: MG's six fingers between the halves of MR's, so both have one centroid
SCM_UNIT = (0.4, 6.0)
MR = chain("MR", ["X", "R1", "R2", "R3", "R4", "R5", "VSS"], "VG", *SCM_UNIT)
MG = chain("MG", ["VG", "G1", "G2", "G3", "G4", "G5", "X"], "VG", *SCM_UNIT)
SCM = MR[5:2:-1] + MG + MR[:3]

# cascode of M2 and the diode above MG that biases it
CASCODE = [Finger("MC2", "VP", "VH", "D2", 1.0, 2.0), Finger("MH", "VH", "VH", "VG", 1.0, 2.0)]

# start-up sense chain from the switched supply SU to S, gates on VH
MU = chain("MU", ["SU", "U1", "U2", "U3", "U4", "U5", "S"], "VH", 0.15, 10.0, suffixes="ABCDEF")

# sleep switches of the core and the start-up switch MS1
NSWITCH = [Finger("MNN", "VN", "RUNB", "VSS", 0.3, 0.13), Finger("MNG", "VG", "RUNB", "VSS", 0.3, 0.13),
           Finger("MNS", "S", "RUNB", "VSS", 0.3, 0.13), Finger("MS1A", "VP", "S", "SS", 0.3, 0.13),
           Finger("MS1B", "SS", "S", "VSS", 0.3, 0.13)]
PSWITCH = [Finger("MPG", "VP", "RUN", "VDD", 0.3, 1.0), Finger("MUS", "SU", "RUNB", "VDD", 0.3, 1.0)]

# RUN inverter, timer reset and READY's gates, in rows of their own, so that the ramp on CT and the
# edges of READY run on tracks away from the core's nets
NLOGIC = [Finger("MNF", "T6", "RUN", "VSS", 0.3, 0.13), Finger("MINA", "RUNB", "RUN", "NI", 0.3, 0.13),
          Finger("MINB", "NI", "RUN", "VSS", 0.3, 0.13),
          Finger("MNT", "CT", "RUNB", "VSS", 0.3, 0.13), Finger("MNT2", "CT", "S", "VSS", 0.3, 0.13),
          Finger("MRN1A", "RB", "CT", "RS", 0.3, 0.13),
          Finger("MRN1B", "RS", "CT", "VSS", 0.3, 0.13), Finger("MRN2", "READY", "RB", "VSS", 0.3, 0.13),
          Finger("MRN3", "READY", "S", "VSS", 0.3, 0.13)]
PLOGIC = [Finger("MPT", "T1", "RUN", "VDD", 0.3, 1.0), Finger("MIP", "RUNB", "RUN", "VDD", 0.3, 0.13),
          Finger("MRP1", "RB", "CT", "VDD", 0.3, 1.0),
          Finger("MRP2", "READY", "RB", "RP", 0.3, 2.0), Finger("MRP3", "RP", "S", "VDD", 0.3, 2.0)]

ROWS = [("plogic", "p", PLOGIC, False), ("ptimer", "p", PTIMER, True), ("nlogic", "n", NLOGIC, False),
        ("sense", "n", SENSE, True), ("pair", "n", PAIR, True), ("scm", "n", SCM, True), ("cascode", "n", CASCODE, True),
        ("nswitch", "n", NSWITCH, False), ("pswitch", "p", PSWITCH, False), ("mu", "p", MU, False),
        ("pmirror", "p", PMIRROR, True)]


def _moved(group, dx, dy):
    group.box = group.box.moved(dx, dy)
    group.tracks = {net: [(metal, y + dy, x + dx) for metal, y, x in items] for net, items in group.tracks.items()}
    ring = group.ring
    ring.outer = [ring.outer[0] + dx, ring.outer[1] + dy, ring.outer[2] + dx, ring.outer[3] + dy]
    ring.inner = [ring.inner[0] + dx, ring.inner[1] + dy, ring.inner[2] + dx, ring.inner[3] + dy]
    return group


def _column_rank(net):
    return (COLUMNS.index(net), net) if net in COLUMNS else (len(COLUMNS), net)


def _via_ends(top, key, box, y, half):
    """Left and right x of the via cuts of one layer centred on a track at y inside box, as drawn."""
    layout = top.layout()
    probe = db.Region(db.Box(box.left, y - half, box.right, y + half))
    found = db.Region(top.shapes(kit.layer(layout, key))) & probe
    xs = [polygon.bbox().center().x for polygon in found.each()]
    return (min(xs), max(xs)) if xs else None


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

    # A net that stays inside one row is joined along its track there and gets no column.
    rows_of = {}
    for group in groups:
        for net in group.tracks:
            rows_of.setdefault(net, []).append(group)
    local = {net for net, found in rows_of.items() if len(found) == 1 and net not in PORTS + ["VDD", "VSS"]}
    for net in sorted(local):
        group = rows_of[net][0]
        for metal, track_y, start in group.tracks[net]:
            cut = "Via1" if metal == "Metal2" else "Via2"
            ends = _via_ends(top, f"{cut}.drawing", group.box, track_y, rules.pad // 2)
            if ends is None:
                raise AssertionError(f"net {net} has a track in row {group.ring.devices[0]} but no via on it")
            if ends[1] > ends[0]:
                canvas.box(f"{metal}.drawing", start, track_y - rules.wire // 2, ends[1] + rules.pad // 2,
                           track_y + rules.wire // 2)

    # one Metal4 column a net, right of the rows
    nets = sorted({net for group in groups for net in group.tracks if net not in local} | {"VDD", "VSS"},
                  key=_column_rank)
    pitch = rules.wire + snap_up(max(rules.metal_space, COLUMN_GAP * 1000), 10)
    channel = max(group.box.right for group in groups) + margin
    column_x = {net: channel + index * pitch for index, net in enumerate(nets)}
    reach = {net: [] for net in nets}

    # tracks out to their columns
    for group in groups:
        for net, items in group.tracks.items():
            if net in local:
                continue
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

    # timer capacitor right of the channel: bottom plate on VSS, top plate on CT
    cap = kit.pcell(layout, "cmim", w=TIMER_SIDE, l=TIMER_SIDE)
    plate = cap.bbox(kit.layer(layout, "Metal5.drawing"))
    top_plate = cap.bbox(kit.layer(layout, "TopMetal1.drawing"))
    cap_x = max(column_x.values()) + margin - plate.left
    cap_y = (groups[0].box.bottom + groups[-1].box.top) // 2 - plate.height() // 2 - plate.bottom
    canvas.place(cap, cap_x, cap_y)
    plate = plate.moved(cap_x, cap_y)
    top_plate = top_plate.moved(cap_x, cap_y)

    tab = snap_up(kit.rule_dbu("TM1_a"), 10)
    vss_y = plate.bottom + tab // 2
    canvas.box("Metal5.drawing", column_x["VSS"] - rules.pad // 2, vss_y - rules.pad // 2, plate.left + 10, vss_y + rules.pad // 2)
    via_stack(canvas, rules, column_x["VSS"], vss_y, "Via4", "Via4")
    reach["VSS"].append(vss_y)

    ct_y = top_plate.top - tab // 2
    cut = kit.rule_dbu("TV1_a")
    cut_in_metal5 = kit.rule_dbu("TV1_c")
    cut_in_top = kit.rule_dbu("TV1_d")
    x = column_x["CT"]
    island = cut // 2 + cut_in_metal5
    landing = max(tab // 2, cut // 2 + cut_in_top)
    canvas.box("TopMetal1.drawing", x - landing, ct_y - tab // 2, top_plate.left + tab, ct_y + tab // 2)
    canvas.box("TopVia1.drawing", x - cut // 2, ct_y - cut // 2, x + cut - cut // 2, ct_y + cut - cut // 2)
    canvas.box("Metal5.drawing", x - island, ct_y - island, x + island, ct_y + island)
    via_stack(canvas, rules, x, ct_y, "Via4", "Via4")
    reach["CT"].append(ct_y)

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
