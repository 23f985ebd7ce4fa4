"""Capacitor array of the section"""

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quagen import kit  # noqa: E402
from quagen.primitives import caparray, guard  # noqa: E402

NAME = "sc_biquad_caps"
DESIGN = Path(__file__).resolve().parent.parent / "design" / "sc_biquad.toml"
COLUMNS = 4
ROWS = 23

# centre-column top plates that take the channel right of column 0; the rest take the left one
RIGHT_OF_CENTRE = {"X2": "right", "TQ": "right"}


def capacitors(design):
    section = design["laid_out"]
    found = []
    for name, entry in section["capacitor"].items():
        rectangle = tuple(entry["rectangle_um"]) or None
        found.append(caparray.Capacitor(name, entry["top"], entry["bottom"], entry["whole"], rectangle))
    return found, section["unit_side_um"]


def build(folder=Path("build/gds")):
    design = tomllib.loads(DESIGN.read_text())
    caps, side = capacitors(design)
    layout = kit.new_layout()
    top = layout.create_cell(NAME)
    pieces, _ = caparray.draw(top, caps, side, COLUMNS, ROWS, RIGHT_OF_CENTRE)
    folder = Path(folder)
    guard.write_cell(top, [], folder)
    caparray.write_record(pieces, folder / f"{NAME}.array.json", COLUMNS, ROWS, side)


if __name__ == "__main__":
    build()
