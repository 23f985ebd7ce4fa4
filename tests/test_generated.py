import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COPIED = ["Makefile", "design", "benches", "cells", "layout", "quagen"]


def project_copy(folder):
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, folder / name)
    return folder


def check(folder):
    print(f"make generated in {folder}")
    done = subprocess.run(["make", "-s", "generated"], cwd=folder, capture_output=True, text=True, timeout=300)
    print(done.stderr.strip())
    return done


def test_a_clean_copy_passes(tmp_path):
    done = check(project_copy(tmp_path))
    assert done.returncode == 0, done.stderr


def test_a_stale_design_fails_and_is_kept(tmp_path):
    folder = project_copy(tmp_path)
    design = folder / "design" / "sc_biquad.toml"
    text = design.read_text()
    stale = re.sub(r"(\[laid_out\.capacitor\.CA\][^\[]*?whole = )65", r"\g<1>67", text, count=1)
    assert stale != text
    design.write_text(stale)
    done = check(folder)
    assert done.returncode != 0
    assert "design/sc_biquad.toml differs from a fresh run" in done.stderr
    assert design.read_text() == stale


def test_a_stale_bench_generator_fails(tmp_path):
    folder = project_copy(tmp_path)
    generator = folder / "benches" / "make_ota_benches.py"
    text = generator.read_text()
    changed = text.replace('"step": total(stepped) * unit', '"step": total(stepped[:-1]) * unit')
    assert changed != text
    generator.write_text(changed)
    done = check(folder)
    assert done.returncode != 0
    assert "benches/ota_settle.sp differs from a fresh run" in done.stderr
    assert "design/sc_biquad.toml differs" not in done.stderr


@pytest.mark.parametrize("name", ["design/sc_biquad.toml", "cells/sc_biquad_caps.spice"])
def test_a_missing_generated_file_fails(tmp_path, name):
    folder = project_copy(tmp_path)
    (folder / name).unlink()
    done = check(folder)
    assert done.returncode != 0 and f"{name} differs from a fresh run" in done.stderr
