"""Run one of the section's decks outside signoff, on the extracted netlists of its cells

signoff holds the section's rows to its schematic until the section has a layout, and a running
period of the section costs far more than CI allows (doc/design_review.rst, B10). This runner takes the
cells that the section instantiates from signoff's extraction (`signoff extract signoff/sc_biquad.toml
CELL ...`, which writes build/extracted/CELL.spice) and the section's own schematic, and runs a
deck at one locked corner in build/section/NAME_CORNER/. It is a design-time tool: its figures are
not a sign-off.
"""

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quagen import kit  # noqa: E402

LIMITS = ROOT / "signoff/sc_biquad.limits.toml"
CELLS = ("clkgen", "bias", "ota", "tgate", "vgswitch", "sc_biquad_caps")
EXTRACTED = ROOT / "build/extracted"
CAP_CORNERS = {None: "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}


class RunError(RuntimeError):
    """A deck, cell or corner that can't be run."""


def corner(name):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise RunError(f"no corner {name} in {LIMITS.name} (has {', '.join(corners)})")
    return corners[name]


def header(entry, sample=None):
    """The corner's models and settings; a mismatch sample takes the kit's mismatch libraries and a seed."""
    models = kit.kit_root() / "libs.tech/ngspice/models"
    mismatch = "" if sample is None else "_mismatch"
    if sample is not None and (entry.get("cap") or sample < 1):
        raise RunError(f"mismatch samples run at the typical capacitor corner with a seed from 1, not {entry['name']} "
                       f"sample {sample}")
    seed = "" if sample is None else f" seed={sample}"
    return "\n".join([f"* run at {entry['name']}, {entry['vdd']} V, {entry['temp']} C"
                       + ("" if sample is None else f", mismatch sample {sample}"),
                       f".lib {models}/cornerMOSlv.lib mos_{entry['process']}{mismatch}",
                       f".lib {models}/cornerCAP.lib {CAP_CORNERS[entry.get('cap')]}{mismatch}",
                       f".temp {entry['temp']}", f".param vdd={entry['vdd']}", f".option reltol=1e-4{seed}", ""])


def cells():
    parts = []
    for cell in CELLS:
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise RunError(f"{path} is missing: run signoff extract signoff/sc_biquad.toml {' '.join(CELLS)}")
        parts.append(path.read_text())
    parts.append((ROOT / "cells/sc_biquad.spice").read_text())
    return "\n".join(parts)


def run(deck, corner_name, folder=None, sample=None):
    deck = Path(deck)
    entry = corner(corner_name)
    text = deck.read_text()
    body = [line for line in text.splitlines()[1:]
            if not line.lower().startswith((".lib", ".include"))]
    if len(body) == len(text.splitlines()) - 1:
        raise RunError(f"{deck} includes no cell: is it a section deck?")
    suffix = "" if sample is None else f"_sample_{sample}"
    folder = Path(folder or ROOT / "build/section" / f"{deck.stem}_{corner_name}{suffix}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells())
    (folder / "run.sp").write_text(text.splitlines()[0] + "\n" + header(entry, sample) + ".include cells.spice\n"
                                   + "\n".join(body) + "\n")
    (folder / ".spiceinit").write_text(kit.kit_file("spiceinit").read_text().rstrip("\n") + "\nset num_threads=1\n")
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.kit_root().parent), OMP_NUM_THREADS="1")
    print(f"section_run: {deck.name} at {corner_name} in {folder}", flush=True)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text()
    if done.returncode != 0 or "Timestep too small" in log_text or not (folder / "section.txt").is_file():
        raise RunError(f"ngspice failed on {deck.name} at {corner_name}; see {folder / 'run.log'}")
    return folder


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--sample", type=int, help="mismatch sample, the seed as signoff numbers it (from 1)")
    options = parser.parse_args(arguments)
    try:
        folder = run(options.deck, options.corner, options.folder, options.sample)
    except (RunError, OSError) as error:
        print(f"section_run: {error}", file=sys.stderr)
        return 1
    print(f"section_run: wrote {folder / 'section.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
