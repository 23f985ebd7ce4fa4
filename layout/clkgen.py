"""Clock generator cell"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quagen.primitives import guard, logic  # noqa: E402

NAME = "clkgen"
SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "clkgen.spice"


def build(folder=Path("build/gds")):
    ports, devices = logic.read_netlist(SCHEMATIC, NAME)
    layout, top, rings = logic.draw(NAME, ports, devices)
    guard.write_cell(top, rings, folder)


if __name__ == "__main__":
    build()
