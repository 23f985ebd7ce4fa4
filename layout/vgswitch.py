"""NMOS-only switch cell for virtual-ground nodes"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quagen import kit  # noqa: E402
from quagen.primitives import guard, tgate  # noqa: E402

NAME = "vgswitch"
WIDTH = 0.5
LENGTH = 0.13


def build(folder=Path("build/gds")):
    layout = kit.new_layout()
    made = tgate.switch(layout, NAME, width=WIDTH, length=LENGTH, pmos=False)
    guard.write_cell(made.cell, made.rings, folder)


if __name__ == "__main__":
    build()
