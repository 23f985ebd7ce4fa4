"""Clock generator waveform plot"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quagen.measure import read_output  # noqa: E402

# lanes top to bottom, each with its colour
LANES = [("clk", 0x404040), ("en", 0x404040), ("ready", 0x404040), ("run", 0xB03030),
         ("p1", 0x2050C0), ("g1e", 0x2050C0), ("t1v", 0x2050C0),
         ("p2s", 0x208040), ("p2es", 0x208040), ("g2e", 0x208040), ("g1eb", 0x806020)]
WIDTH = 1000.0      # plot width of each panel, in drawing units
LANE = 14.0         # lane pitch
SWING = 10.0        # height of a full-supply trace
TRACE = 0.8         # trace width


def read_waves(path):
    time, signals = read_output(Path(path))
    return np.asarray(time), {re.sub(r"^v\((.*)\)$", r"\1", key): np.asarray(value) for key, value in signals.items()}


def panel(cell, layers, time, signals, vdd, start, end, top, title, ticks):
    """One panel: each lane's trace over [start, end], its name, the title and time ticks in us."""
    inside = (time >= start) & (time <= end)
    grid = np.concatenate(([start], time[inside], [end]))
    scale = WIDTH / (end - start)
    for index, (name, colour) in enumerate(LANES):
        base = top - (index + 1) * LANE
        values = np.interp(grid, time, signals[name]) / vdd
        points = [db.DPoint((t - start) * scale, base + v * SWING) for t, v in zip(grid, values)]
        cell.shapes(layers[colour]).insert(db.DPath(points, TRACE))
        cell.shapes(layers[0x000000]).insert(db.DText(name.upper(), db.DTrans(db.DVector(-60, base))))
    bottom = top - (len(LANES) + 1) * LANE
    cell.shapes(layers[0x000000]).insert(db.DText(title, db.DTrans(db.DVector(0, top + 4))))
    cell.shapes(layers[0xA0A0A0]).insert(db.DBox(0, bottom, WIDTH, bottom + 0.3))
    for at in ticks:
        x = (at - start) * scale
        cell.shapes(layers[0xA0A0A0]).insert(db.DBox(x - 0.15, bottom - 2, x + 0.15, top))
        cell.shapes(layers[0x000000]).insert(db.DText(f"{at * 1e6:.0f}", db.DTrans(db.DVector(x - 6, bottom - 12))))
    return bottom - 20


def plot(waves, out, vdd=1.2, zoom=None):
    """Two panels: the whole run, and 12 us around the first phi1 fall after wake (or at zoom s)."""
    time, signals = read_waves(waves)
    missing = [name for name, _ in LANES if name not in signals]
    if missing:
        raise SystemExit(f"{waves} has no {', '.join(missing)}")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("waves")
    colours = sorted({colour for _, colour in LANES} | {0x000000, 0xA0A0A0})
    layers = {colour: layout.layer(index + 1, 0) for index, colour in enumerate(colours)}
    if zoom is None:
        p1 = signals["p1"] > vdd / 2
        falls = np.nonzero(p1[:-1] & ~p1[1:])[0]
        if not falls.size:
            raise SystemExit(f"{waves}: P1 never falls")
        zoom = float(time[falls[0]])
    whole = float(time[-1])
    bottom = panel(cell, layers, time, signals, vdd, 0.0, whole, 0.0, "whole run: wake, three phi1, sleep (us)",
                   np.arange(0, whole + 1e-9, 100e-6))
    start = np.floor(zoom * 1e6 - 5) * 1e-6
    panel(cell, layers, time, signals, vdd, start, start + 12e-6, bottom - 10,
          "around the first phi1 fall: early phases, gap, phi2 (us)", start + np.arange(0, 13e-6, 2e-6))

    save_picture(layout, layers, "waves", out, 1100, 460)
    print(f"wrote {out} from {waves}")


def save_picture(layout, layers, cell_name, out, width, height):
    """Render one cell of a plot layout to a PNG, each layer filled in its colour on white."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = cell_name
    for colour, layer in layers.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layout.get_info(layer).layer}/0@1"
        node.frame_color = colour
        node.fill_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), width, height)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plot_clkgen.py", description=__doc__)
    parser.add_argument("waves", help="waves.txt of a full run of benches/clocks.py (its cycle folder)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "clkgen_waves.png"))
    parser.add_argument("--vdd", type=float, default=1.2)
    options = parser.parse_args(arguments)
    plot(options.waves, options.out, options.vdd)


if __name__ == "__main__":
    main()
