import copy
import tomllib
from pathlib import Path

import pytest

from cases import array_cases
from quagen.geometry import check_array
from quagen.primitives import caparray
from quagen.primitives.caparray import ArrayError, Capacitor

ROOT = Path(__file__).resolve().parent.parent
DESIGN = tomllib.loads((ROOT / "design" / "sc_biquad.toml").read_text())
GDS = ROOT / "build" / "gds" / "sc_biquad_caps.gds"


def test_built_array_passes_every_geometry_check():
    print(f"checking centroids, symmetry, dummy ring and counts of {GDS.relative_to(ROOT)}")
    problems = check_array(GDS, GDS.with_suffix(".array.json"), DESIGN)
    assert not problems, "; ".join(problems)


def test_record_redrawn_from_itself_passes(tmp_path):
    assert check_array(*array_cases.write(tmp_path, array_cases.built()), DESIGN) == []


def pitch(data):
    """Column and row pitch of the built grid, from the plates at slots (1, 0) and (1, 1)."""
    boxes = {tuple(p["slot"]): p["box"] for p in data["pieces"] if None not in p["slot"]}
    return (boxes[(1, 0)][0] + boxes[(1, 0)][2]) // 2, (boxes[(1, 1)][1] + boxes[(1, 1)][3]) // 2


@pytest.mark.parametrize("dx", [65, -65])
def test_centroid_one_dbu_off_passes(tmp_path, dx):
    """CA has 65 units, so moving one by 65 dbu moves its centroid by exactly 1 dbu."""
    data = array_cases.moved(array_cases.built(), "CA", dx)
    assert check_array(*array_cases.write(tmp_path, data), DESIGN) == []


@pytest.mark.parametrize("dx", [130, -130])
def test_centroid_two_dbu_off_fails(tmp_path, dx):
    data = array_cases.moved(array_cases.built(), "CA", dx)
    problems = check_array(*array_cases.write(tmp_path, data), DESIGN)
    assert any("CA: centroid" in text for text in problems), problems


@pytest.mark.parametrize("order", [("CA", "CB"), ("CB", "CA")])
def test_two_swapped_units_fail(tmp_path, order):
    data = array_cases.swapped(array_cases.built(), *order)
    problems = check_array(*array_cases.write(tmp_path, data), DESIGN)
    assert any("CA: centroid" in text for text in problems) and any("CB: centroid" in text for text in problems), problems


def test_units_without_mirrors_fail_though_their_centroid_holds(tmp_path):
    data = array_cases.built()
    data = array_cases.lopsided(data, "C2", [(2, 2), (-1, 1), (-2, -1), (1, -2)], pitch(data))
    design = copy.deepcopy(DESIGN)
    design["laid_out"]["capacitor"]["C2"]["whole"] = 4
    problems = check_array(*array_cases.write(tmp_path, data), design)
    assert not any("C2: centroid" in text for text in problems), problems
    assert any("C2: 4 units have no mirror" in text for text in problems), problems


def test_one_missing_dummy_fails(tmp_path):
    built = array_cases.built()
    data = array_cases.without_dummy(built, (0, -(built["rows"] // 2 + 1)))
    problems = check_array(*array_cases.write(tmp_path, data), DESIGN)
    assert any("dummy ring is not complete" in text for text in problems), problems


def test_unit_count_other_than_the_design_fails(tmp_path):
    design = copy.deepcopy(DESIGN)
    design["laid_out"]["capacitor"]["CA"]["whole"] = 64
    problems = check_array(*array_cases.write(tmp_path, array_cases.built()), design)
    assert any("CA: 65 units drawn, the design has 64" in text for text in problems), problems


def test_unrecorded_plate_fails(tmp_path):
    problems = check_array(*array_cases.write(tmp_path, array_cases.built(), extra=[(900000, 0, 907000, 7000)]), DESIGN)
    assert any("is not in the record" in text for text in problems), problems


def test_missing_and_garbled_records_fail(tmp_path):
    gds, record = array_cases.write(tmp_path, array_cases.built())
    record.unlink()
    with pytest.raises(FileNotFoundError, match="build the layout first"):
        check_array(gds, record, DESIGN)
    record.write_text("{not json")
    with pytest.raises(ValueError, match="can't be read"):
        check_array(gds, record, DESIGN)


def test_same_counts_give_the_same_slots():
    caps = [Capacitor("A", "T", "X", 65), Capacitor("B", "T", "Y", 111), Capacitor("C", "U", "Z", 3)]
    assert caparray.place(caps, 4, 23) == caparray.place(list(caps), 4, 23)


def test_every_grid_capacitor_has_its_count_and_zero_slot_sum():
    caps = [Capacitor("A", "T", "X", 65), Capacitor("B", "T", "Y", 111), Capacitor("C", "U", "Z", 3),
            Capacitor("D", "U", "W", 4)]
    slots = caparray.place(caps, 4, 25)
    for cap in caps:
        mine = [slot for slot, name in slots.items() if name == cap.name]
        assert len(mine) == cap.whole
        assert sum(c for c, _ in mine) == 0 and sum(r for _, r in mine) == 0


def test_counts_that_cannot_share_the_centroid_fail():
    with pytest.raises(ArrayError, match="one unit alone"):
        caparray.place([Capacitor("A", "T", "X", 1)], 2, 5)
    with pytest.raises(ArrayError, match="don't fit"):
        caparray.place([Capacitor("A", "T", "X", 40)], 2, 5)
    with pytest.raises(ArrayError, match="odd number of rows"):
        caparray.place([Capacitor("A", "T", "X", 4)], 2, 4)


def test_stack_puts_each_centroid_on_the_centre():
    pieces = {"P": (49_000_000, 7000, 73_482_000, 16550), "Q": (49_000_000, 7000, 49_204_675, 7495)}
    centres = caparray.stack(pieces, 60000, 1440)
    for name, (unit_y, rect_y) in centres.items():
        unit_area, _, rect_area, _ = pieces[name]
        assert abs(unit_area * unit_y + rect_area * rect_y) <= unit_area + rect_area
    with pytest.raises(ArrayError, match="don't fit"):
        caparray.stack(pieces, 15000, 1440)
