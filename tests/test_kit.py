import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from quagen import kit

ROOT = Path(__file__).resolve().parent.parent


def fake_kit(tmp_path, monkeypatch, layers=None, rules=None):
    """A PDK_ROOT with an ihp-sg13g2 folder that holds only the files given."""
    root = tmp_path / "pdk"
    spec = kit.KITS["ihp-sg13g2"]
    if layers is not None:
        path = root / "ihp-sg13g2" / spec["layers"]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(layers)
    if rules is not None:
        path = root / "ihp-sg13g2" / spec["rules"]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(rules)
    (root / "ihp-sg13g2").mkdir(parents=True, exist_ok=True)
    monkeypatch.setenv("PDK_ROOT", str(root))


def test_rules_and_layers_come_from_the_kit():
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.rule_dbu("Cnt_c") == 70
    assert kit.layers()["Metal1.drawing"] == (8, 0)
    assert kit.layers()["Metal1.text"] == (8, 25)


def test_pcells_load():
    layout = kit.new_layout()
    cell = kit.pcell(layout, "nmos", w=1.0, l=0.13, ng=1)
    assert cell.bbox().width() > 0


def test_unknown_kit_name_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.kit_root("nokit")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.load_pcells("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.rules()


def test_missing_kit_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.layers()


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(kit.KitError, match="is missing"):
        kit.rules()
    with pytest.raises(kit.KitError, match="is missing"):
        kit.layers()


@pytest.mark.parametrize("text", ["", "{not json", json.dumps({"rules": {}}), json.dumps({"drc_rules": [1, 2]}),
                                  json.dumps({"drc_rules": {"Cnt_a": "No value"}})])
def test_garbled_rule_table_fails(tmp_path, monkeypatch, text):
    fake_kit(tmp_path, monkeypatch, rules=text)
    with pytest.raises(kit.KitError):
        kit.rules()


def test_rule_missing_from_table_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, rules=json.dumps({"drc_rules": {"Cnt_a": 0.16, "LBE_h": "No value"}}))
    assert kit.rule("Cnt_a") == 0.16
    with pytest.raises(kit.KitError, match="no numeric rule LBE_h"):
        kit.rule("LBE_h")


@pytest.mark.parametrize("text", ["", "<layer-properties></layer-properties>", "garbage \x00\x01",
                                  "<properties><name>Metal1.drawing</name><source>x/y</source></properties>"])
def test_garbled_layer_table_fails(tmp_path, monkeypatch, text):
    fake_kit(tmp_path, monkeypatch, layers=text)
    with pytest.raises(kit.KitError, match="not a layer table"):
        kit.layers()


def test_unknown_layer_fails():
    layout = kit.new_layout()
    with pytest.raises(kit.KitError, match="no layer Metal9.drawing"):
        kit.layer(layout, "Metal9.drawing")


def test_unknown_pcell_fails():
    layout = kit.new_layout()
    with pytest.raises(kit.KitError, match="no PCell"):
        kit.pcell(layout, "nosuchdevice", w=1.0)


def test_mim_capacitor_comes_from_the_kit():
    mim = kit.mim_capacitor()
    assert mim["area"] == pytest.approx(1.5e-15)
    assert mim["edge"] == pytest.approx(40e-18)
    assert mim["mismatch"] == pytest.approx(0.01)


@pytest.mark.parametrize("broken", ["cap_corners", "cap_model", "cap_mismatch"])
def test_garbled_capacitor_model_fails(tmp_path, monkeypatch, broken):
    root = tmp_path / "pdk"
    spec = kit.KITS["ihp-sg13g2"]
    for key in ("cap_corners", "cap_model", "cap_mismatch"):
        path = root / "ihp-sg13g2" / spec[key]
        path.parent.mkdir(parents=True, exist_ok=True)
        text = (kit.kit_root() / spec[key]).read_text(errors="replace")
        path.write_text("* garbled\n.param nothing = 1\n" if key == broken else text)
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(kit.KitError, match="capacitor models give no"):
        kit.mim_capacitor()


def test_missing_capacitor_model_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(kit.KitError, match="is missing"):
        kit.mim_capacitor()


def test_whole_number_lengths_are_micrometres():
    layout = kit.new_layout()
    cell = kit.pcell(layout, "cmim", w=7, l=7)
    box = cell.bbox(kit.layer(layout, "MIM.drawing"))
    assert (box.width(), box.height()) == (7000, 7000)



# Six processes started together collided in four of five tries before the loader got its own folder.
PROCESSES = 6
LOAD_AND_DRAW = """
import sys, time
sys.path.insert(0, {root!r})
from quagen import kit
while time.time() < {start}:
    time.sleep(0.001)
layout = kit.new_layout()
cell = kit.pcell(layout, "nmos", w=1.0, l=0.13, ng=1)
print(cell.bbox().width())
"""


@pytest.mark.parametrize("attempt", range(5))
def test_processes_load_the_pcells_at_once(tmp_path, attempt):
    script = LOAD_AND_DRAW.format(root=str(ROOT), start=time.time() + 1.5)
    # one temporary folder for all, as for builds side by side on one machine
    env = dict(os.environ, TMPDIR=str(tmp_path))
    runs = [subprocess.Popen([sys.executable, "-c", script], env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True) for _ in range(PROCESSES)]
    results = [(run.wait(timeout=120), *run.communicate()) for run in runs]
    print(f"attempt {attempt}: {PROCESSES} processes, exit codes {[code for code, *_ in results]}")
    for code, out, err in results:
        assert code == 0 and int(out.split()[-1]) > 0, err[-2000:]
