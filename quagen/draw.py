"""Drawing helpers"""

import klayout.db as db

from quagen import kit

GRID = 5


def snap_up(value, grid=GRID):
    return -(-int(value) // grid) * grid


class Canvas:
    """Draws boxes and instances into a cell through one transformation, in database units."""

    def __init__(self, cell, trans=None):
        self.cell = cell
        self.layout = cell.layout()
        self.trans = trans or db.Trans()

    def moved(self, trans):
        return Canvas(self.cell, self.trans * trans)

    def box(self, key, left, bottom, right, top):
        shape = db.Box(int(left), int(bottom), int(right), int(top)).transformed(self.trans)
        self.cell.shapes(kit.layer(self.layout, key)).insert(shape)
        return shape

    def region(self, key, region):
        self.cell.shapes(kit.layer(self.layout, key)).insert(region.transformed(self.trans))

    def place(self, child, x=0, y=0):
        return self.cell.insert(db.CellInstArray(child.cell_index(), self.trans * db.Trans(int(x), int(y))))

    def label(self, metal, name, left, bottom, right, top):
        """A port: a pin box and a text on the metal's pin and text layers, in the top cell."""
        box = self.box(f"{metal}.pin", left, bottom, right, top)
        text = db.Text(name, db.Trans(box.center().x, box.center().y))
        self.cell.shapes(kit.layer(self.layout, f"{metal}.text")).insert(text)


class Rules:
    """The rule values a generator needs, in database units, read once from the kit."""

    def __init__(self):
        self.cont = kit.rule_dbu("Cnt_a")
        self.cont_space = kit.rule_dbu("Cnt_b")
        self.cont_in_activ = kit.rule_dbu("Cnt_c")
        self.cont_in_poly = kit.rule_dbu("Cnt_d")
        self.poly_cont_to_activ = kit.rule_dbu("Cnt_e")
        self.activ_space = kit.rule_dbu("Act_b")
        self.poly_to_activ = kit.rule_dbu("Gat_d")
        self.poly_endcap = kit.rule_dbu("Gat_c")
        self.metal1_space = kit.rule_dbu("M1_b")
        self.metal1_wide_space = kit.rule_dbu("M1_e")
        self.metal1_area = kit.rule("M1_d")
        self.via = kit.rule_dbu("V1_a")
        self.via_space = kit.rule_dbu("V1_b")
        self.metal_width = kit.rule_dbu("Mn_a")
        self.metal_space = kit.rule_dbu("Mn_b")
        self.metal_area = kit.rule("Mn_d")
        # Every cut is enclosed as an endcap on all four sides, so no corner case applies.
        self.enclosure = max(kit.rule_dbu(key) for key in ("M1_c1", "V1_c1", "Vn_c1", "Mn_c", "Vn_c", "V1_c"))
        self.psd_in_pwell = kit.rule_dbu("pSD_c1")
        self.psd_to_nactiv = kit.rule_dbu("pSD_d")
        self.psd_to_nactiv_nwell = kit.rule_dbu("pSD_d1")
        self.psd_to_ngate = kit.rule_dbu("pSD_j")
        self.nwell_over_tie = kit.rule_dbu("NW_e")
        self.nwell_to_ptie = kit.rule_dbu("NW_f")
        self.nwell_to_nactiv = kit.rule_dbu("NW_d")

    @property
    def pad(self):
        """Side of a square Metal1 or Metal2 landing that holds one cut and meets the area rule."""
        side = max(self.cont, self.via) + 2 * self.enclosure
        area_side = int((max(self.metal1_area, self.metal_area) ** 0.5) * 1000) + 1
        return snap_up(max(side, area_side, self.metal_width), 10)

    @property
    def wire(self):
        """Width of a Metal2 or Metal3 wire that carries vias, as wide as their landings to leave no notch."""
        return self.pad


VIAS = ["Cont", "Via1", "Via2", "Via3", "Via4"]
VIA_METALS = {"Cont": ("Metal1",), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
              "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}


def via_stack(canvas, rules, x, y, lowest="Cont", highest="Via2"):
    """Cuts from Cont up to Via4 centred on (x, y), each with a square landing above and below."""
    order, metals = VIAS, VIA_METALS
    half_pad = rules.pad // 2
    for cut in order[order.index(lowest): order.index(highest) + 1]:
        size = rules.cont if cut == "Cont" else rules.via
        canvas.box(f"{cut}.drawing", x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)
        for metal in metals[cut]:
            canvas.box(f"{metal}.drawing", x - half_pad, y - half_pad, x + half_pad, y + half_pad)


def cut_row(start, stop, size, space, enclosure):
    """Positions of cuts of one size along [start, stop], as many as fit, spread evenly."""
    room = stop - start - 2 * enclosure
    count = max(0, (room + space) // (size + space))
    if count == 0:
        return []
    pitch = (room - count * size) // max(count - 1, 1) + size if count > 1 else 0
    pitch = max(pitch - pitch % GRID, size + space)
    used = (count - 1) * pitch + size
    first = start + enclosure + ((room - used) // 2) // GRID * GRID
    return [first + index * pitch for index in range(count)]


def unique_boxes(cell, key):
    """The distinct boxes of one layer of a cell, left to right."""
    layout = cell.layout()
    return sorted({shape.box for shape in cell.shapes(kit.layer(layout, key)).each() if shape.is_box()},
                  key=lambda box: (box.left, box.bottom))


def contact_height(rules, channel_top):
    """Height of a gate contact just above a channel whose top edge is channel_top."""
    height = channel_top + rules.metal1_space + rules.pad // 2
    poly_half = snap_up(rules.cont + 2 * rules.cont_in_poly, 10) // 2
    if height - poly_half - channel_top < rules.poly_to_activ or height - rules.cont // 2 - channel_top < rules.poly_cont_to_activ:
        raise AssertionError("gate contact too near the channel")
    return height


def gate_contact(canvas, rules, left, right, poly_top, height):
    """Poly from a gate's top edge up to a contact at height, with Metal1 and Metal2 landings."""
    centre = (left + right) // 2
    poly_half = snap_up(rules.cont + 2 * rules.cont_in_poly, 10) // 2
    canvas.box("GatPoly.drawing", left, poly_top - 10, right, height)
    canvas.box("GatPoly.drawing", centre - poly_half, height - poly_half, centre + poly_half, height + poly_half)
    via_stack(canvas, rules, centre, height, "Cont", "Via1")
    return centre
