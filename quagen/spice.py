"""ngspice runs outside signoff"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from quagen import kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")
# meas follows its value with the instant or interval it was taken at
FIGURE_VALUE = re.compile(rf"^\s*({NUMBER})((?:\s+[a-z]+=\s*{NUMBER})*)\s*$")


class SpiceError(RuntimeError):
    """ngspice is missing, failed, or printed an error."""


def run(deck, folder, name="deck"):
    """Run one deck in batch mode in its own folder, with the kit's models, and return what it printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice evaluates devices on two threads unless told, whatever OMP_NUM_THREADS says
    init = kit.kit_file("spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.kit_root().parent), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(text)
    # A line that ngspice could not read is only a warning to it, but a failed run here.
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|error:|Fatal)", line) or "ignored" in line]
    if done.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed on {folder / name}.sp (exit {done.returncode}): "
                         + ("; ".join(errors[:3]) or text.strip().splitlines()[-1:][0] if text.strip() else "no output"))
    return text


def figures(text):
    """Every 'name = number' line printed by a run, the last value of each name kept.

    A line that starts with a name and '=' is a figure line. It must hold one finite number,
    followed at most by the instants that meas prints after it (at=, from= to=, targ= trig=).
    ngspice's own lines with '=' start with several words, and a printed vector expression
    such as v(out) is no name, so these lines are passed over.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        value = FIGURE_VALUE.match(match.group(2))
        if not value or not math.isfinite(float(value.group(1))):
            raise SpiceError(f"line {number} of the output is a figure line without one finite number: {line.strip()}")
        found[match.group(1)] = float(value.group(1))
    return found
