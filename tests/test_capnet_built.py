"""Capacitor check on Magic's extraction of the built array"""

import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "sc_biquad_caps"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
CONFIG = "signoff/sc_biquad.toml"
DESIGN = "design/sc_biquad.toml"


def test_built_array_extraction_passes_capnet(tmp_path):
    assert GDS.is_file(), f"{GDS.relative_to(ROOT)} is missing: run make layout"
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"

    # extract into the test's own folders, so build/ is left alone
    extracted = tmp_path / "extracted"
    print(f"extracting {CELL} from {GDS.relative_to(ROOT)} with signoff extract")
    start = time.monotonic()
    done = subprocess.run([signoff, "extract", CONFIG, CELL, "--to", str(extracted), "--out", str(tmp_path / "logs")],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, f"signoff extract exited {done.returncode}"
    netlist = extracted / f"{CELL}.spice"
    assert netlist.is_file(), f"signoff extract wrote no {netlist.name}"
    print(f"extracted in {time.monotonic() - start:.1f} s")

    print(f"checking {netlist.name} against {DESIGN}")
    done = subprocess.run([sys.executable, "-m", "quagen.capnet", str(netlist), DESIGN],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, f"quagen.capnet exited {done.returncode}"
    assert "capnet: PASS" in done.stdout
