import json
from pathlib import Path

import pytest

from cases import ring_cases
from quagen.geometry import check_rings

ROOT = Path(__file__).resolve().parent.parent
BUILT = ["tgate", "vgswitch", "ota", "bias", "clkgen"]


@pytest.mark.parametrize("cell", BUILT)
def test_built_layout_rings(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    print(f"checking the guard rings of {gds.relative_to(ROOT)}")
    problems = check_rings(gds, gds.with_suffix(".rings.json"))
    assert not problems, f"{cell}: " + "; ".join(problems)


@pytest.mark.parametrize("pmos", [False, True])
def test_closed_rings_pass(tmp_path, pmos):
    assert check_rings(*ring_cases.build(tmp_path, "good", pmos=pmos)) == []


@pytest.mark.parametrize("order", [("good", "broken"), ("broken", "good")])
@pytest.mark.parametrize("pmos", [False, True])
def test_one_grid_step_gap_fails(tmp_path, order, pmos):
    problems = check_rings(*ring_cases.build(tmp_path, "gap", gap=5, pmos=pmos, order=order))
    assert any("is not closed" in text for text in problems), problems
    assert any("has no closed" in text for text in problems), problems


@pytest.mark.parametrize("order", [("good", "broken"), ("broken", "good")])
def test_gap_in_metal1_alone_fails(tmp_path, order):
    problems = check_rings(*ring_cases.build(tmp_path, "metal", gap=5, order=order, cut_layers=("Metal1.drawing",)))
    assert len([text for text in problems if "is not closed in Metal1" in text]) == 1, problems
    assert not any("diffusion" in text for text in problems), problems


@pytest.mark.parametrize("order", [("good", "broken"), ("broken", "good")])
def test_recorded_ring_not_drawn_fails(tmp_path, order):
    problems = check_rings(*ring_cases.build(tmp_path, "dropped", drop_ring=True, order=order))
    assert any("NMOS gate" in text and "no closed ptap ring" in text for text in problems), problems


def test_gate_outside_every_ring_fails(tmp_path):
    problems = check_rings(*ring_cases.build(tmp_path, "stray", stray=True))
    assert len([text for text in problems if "has no closed ptap ring" in text]) == 1, problems


def test_ring_of_wrong_kind_fails(tmp_path):
    gds, record = ring_cases.build(tmp_path, "kind", pmos=True)
    data = json.loads(record.read_text())
    for ring in data["rings"]:
        ring["kind"] = "ptap"
    record.write_text(json.dumps(data))
    problems = check_rings(gds, record)
    assert any("PMOS gate" in text for text in problems), problems


@pytest.mark.parametrize("devices, expected", [(["g", "extra"], "records 2 devices but encloses 1"),
                                               ([], "records 0 devices but encloses 1")])
def test_device_count_off_by_one_fails(tmp_path, devices, expected):
    gds, record = ring_cases.build(tmp_path, "count")
    data = json.loads(record.read_text())
    data["rings"][0]["devices"] = devices
    record.write_text(json.dumps(data))
    assert any(expected in text for text in check_rings(gds, record))


def test_empty_record_fails(tmp_path):
    gds, record = ring_cases.build(tmp_path, "empty")
    record.write_text(json.dumps({"rings": []}))
    assert any("lists no ring" in text for text in check_rings(gds, record))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make layout"):
        check_rings(tmp_path / "none.gds", tmp_path / "none.rings.json")


def test_missing_record_fails(tmp_path):
    gds, record = ring_cases.build(tmp_path, "norecord")
    record.unlink()
    with pytest.raises(FileNotFoundError, match="ring record"):
        check_rings(gds, record)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"ring": []}), json.dumps({"rings": [{"kind": "ptap"}]})])
def test_garbled_record_fails(tmp_path, text):
    gds, record = ring_cases.build(tmp_path, "garbled")
    record.write_text(text)
    with pytest.raises(ValueError, match="can't be read"):
        check_rings(gds, record)


def test_garbled_layout_fails(tmp_path):
    gds, record = ring_cases.build(tmp_path, "badgds")
    gds.write_bytes(b"not a layout at all")
    with pytest.raises(ValueError, match="can't be read"):
        check_rings(gds, record)
