import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# folders of this kind of machine that a committed file must not depend on
MACHINE_PATH = re.compile(r"(?<![\w.])/(opt|work|root|home|tmp)/")


def test_no_committed_file_names_a_path_of_the_machine():
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    print(f"reading {len(files)} committed files for machine paths")
    assert files
    found = []
    # This file names the folders it looks for.
    for name in (name for name in files if name != "tests/test_setup.py"):
        try:
            text = (ROOT / name).read_text()
        except (UnicodeDecodeError, FileNotFoundError):
            continue
        found += [f"{name}:{number}: {line.strip()}" for number, line in enumerate(text.splitlines(), 1)
                  if MACHINE_PATH.search(line)]
    assert not found, "\n".join(found)


def test_machine_path_pattern_sees_the_old_default():
    assert MACHINE_PATH.search('export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"')
    assert not MACHINE_PATH.search("#!/usr/bin/env bash")


def test_ci_stops_when_pdk_root_is_unset(tmp_path):
    # A copy in an empty folder, so a broken check would find no Makefile rather than rebuild this tree.
    (tmp_path / ".ci").mkdir()
    shutil.copy(ROOT / ".ci" / "run", tmp_path / ".ci" / "run")
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run(["bash", str(tmp_path / ".ci" / "run")], env=env, capture_output=True, text=True, timeout=60)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert "PDK_ROOT is not set" in done.stderr
    assert not (tmp_path / "build").exists()
