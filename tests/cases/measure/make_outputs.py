"""RC step outputs for the output readers"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from quagen import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "rc_step.sp"
OUTPUTS = ["rc_binary.raw", "rc_ascii.raw", "rc_wrdata.txt", "rc_wrdata_vecnames.txt", "rc_wrdata_named.txt",
           "rc_wrdata_single.txt", "rc_two_plots.raw", "rc_ac.raw"]


def make_outputs(folder):
    """Run rc_step.sp in folder and return the path of each output by name."""
    folder = Path(folder)
    print(f"running {DECK.name} in {folder}")
    spice.run(DECK.read_text(), folder, "rc_step")

    # check that every output was written
    paths = {name: folder / name for name in OUTPUTS}
    for name, path in paths.items():
        if not path.is_file() or not path.stat().st_size:
            raise spice.SpiceError(f"{DECK.name} wrote no {name} in {folder}")
        print(f"  {name}: {path.stat().st_size} bytes")
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/cases/measure/make_outputs.py FOLDER")
    make_outputs(sys.argv[1])
