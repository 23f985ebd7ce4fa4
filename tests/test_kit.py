import json

import pytest

from quagen import kit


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
