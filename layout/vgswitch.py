"""NMOS-only switch cell for virtual-ground nodes"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quagen import kit  # noqa: E402
from quagen.primitives import guard, tgate  # noqa: E402

NAME = "vgswitch"
WIDTH = 1.0
LENGTH = 0.13


def build(folder=Path("build/gds")):
    layout = kit.new_layout()
    made = tgate.switch(layout, NAME, width=WIDTH, length=LENGTH, pmos=False)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{NAME}.gds"))
    guard.write_record(made.rings, folder / f"{NAME}.rings.json")
    box = made.cell.dbbox()
    print(f"{NAME}: {box.width():.2f} x {box.height():.2f} um, {len(made.rings)} rings -> {folder / NAME}.gds")


if __name__ == "__main__":
    build()
