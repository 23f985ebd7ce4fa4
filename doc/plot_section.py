"""Section step response plot"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import section  # noqa: E402
import section_run  # noqa: E402
from plot_clkgen import save_picture  # noqa: E402

COLOURS = {"tt": 0x000000, "ss_hot": 0xB03030, "ff_cold": 0x2050C0, "sf": 0x208040, "fs": 0xC08000}
WIDTH = 1000.0      # plot width, in drawing units
HEIGHT = 300.0      # height of each panel
DOT = 3.0           # marker size of a sample
LINE = 1.0          # trace width


def samples(folder, corner):
    """OUT and IN at each phi1 sample of the step record of one corner."""
    path = Path(folder) / f"response_{corner}" / "section.txt"
    time, signals = section.read(path)
    _, out = section.phase1_samples(time, signals, section_run.corner(corner)["vdd"])
    _, vin = section.phase1_samples(time, signals, section_run.corner(corner)["vdd"], "v(in)")
    return out, vin


def axes(cell, layers, top, low, high, title, ticks, unit):
    """The frame of one panel, its title and its value ticks."""
    grey, black = layers[0xA0A0A0], layers[0x000000]
    cell.shapes(grey).insert(db.DBox(0, top - HEIGHT, WIDTH, top - HEIGHT + 0.4))
    cell.shapes(grey).insert(db.DBox(0, top - HEIGHT, 0.4, top))
    cell.shapes(black).insert(db.DText(title, db.DTrans(db.DVector(0, top + 6))))
    for value in ticks:
        y = top - HEIGHT + (value - low) / (high - low) * HEIGHT
        cell.shapes(grey).insert(db.DBox(0, y - 0.15, WIDTH, y + 0.15))
        cell.shapes(black).insert(db.DText(f"{value:g} {unit}", db.DTrans(db.DVector(-70, y - 3))))


def trace(cell, layer, xs, ys, top, low, high, dots):
    points = [db.DPoint(x, top - HEIGHT + (y - low) / (high - low) * HEIGHT) for x, y in zip(xs, ys)]
    if dots:
        for point in points:
            cell.shapes(layer).insert(db.DBox(point.x - DOT / 2, point.y - DOT / 2, point.x + DOT / 2, point.y + DOT / 2))
    else:
        cell.shapes(layer).insert(db.DPath(points, LINE))


def plot(folder, out, corners):
    laid_out, model = section.design()
    vcm = laid_out["vcm_v"]
    records = {corner: samples(folder, corner) for corner in corners}
    count = min(len(sampled) for sampled, _ in records.values())
    scale = WIDTH / count

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("step")
    layers = {colour: layout.layer(index + 1, 0)
              for index, colour in enumerate(sorted(set(COLOURS.values()) | {0xA0A0A0}))}

    # upper panel: OUT - VCM at every phi1 sample against the z model on the same sampled input
    top = 0.0
    axes(cell, layers, top, -120, 120, "OUT - VCM at each phi1 sample (dots), z model (line), by period", range(-100, 101, 50), "mV")
    _, vin = records[corners[0]]
    reference = model.response(vin[:count])
    xs = np.arange(count) * scale
    trace(cell, layers[0x000000], xs, (reference - vcm) * 1e3, top, -120, 120, dots=False)
    for corner, (sampled, _) in records.items():
        trace(cell, layers[COLOURS[corner]], xs, (sampled[:count] - vcm) * 1e3, top, -120, 120, dots=True)

    # lower panel: each corner's difference from the model
    top = -HEIGHT - 60
    axes(cell, layers, top, -10, 10, "sample minus z model, by period", range(-10, 11, 5), "mV")
    for corner, (sampled, vin) in records.items():
        difference = (sampled[:count] - model.response(vin[:count])) * 1e3
        trace(cell, layers[COLOURS[corner]], xs, np.clip(difference, -10, 10), top, -10, 10, dots=False)
    for period in range(0, count + 1, 10):
        cell.shapes(layers[0x000000]).insert(db.DText(str(period), db.DTrans(db.DVector(period * scale - 5, top - HEIGHT - 14))))
    for index, corner in enumerate(corners):
        cell.shapes(layers[COLOURS[corner]]).insert(
            db.DText(corner, db.DTrans(db.DVector(index * 120, top - HEIGHT - 34))))

    save_picture(layout, layers, "step", out, 1100, 800)
    print(f"wrote {out} from the step records in {folder}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plot_section.py", description=__doc__)
    parser.add_argument("folder", help="folder of benches/section_run.py runs, one response_CORNER folder a corner")
    parser.add_argument("--out", default=str(ROOT / "doc" / "sc_biquad_step.png"))
    parser.add_argument("--corners", nargs="+", default=list(COLOURS))
    options = parser.parse_args(arguments)
    plot(options.folder, options.out, options.corners)


if __name__ == "__main__":
    main()
