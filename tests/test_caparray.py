import copy
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cases import array_cases
from cases.array_cases import DESIGN, SMALL, draw, draw_section, grid
from quagen.geometry import check_array
from quagen.primitives import caparray
from quagen.primitives.caparray import ArrayError, Capacitor

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "sc_biquad_caps.gds"
SMALL_DESIGN = array_cases.design_of(SMALL)
PROGRESS = "checking nets, centroids, symmetry, dummy ring and counts of {}"


def small_design(**whole):
    design = copy.deepcopy(SMALL_DESIGN)
    for name, count in whole.items():
        design["laid_out"]["capacitor"][name]["whole"] = count
    return design


def having(problems, text):
    return [line for line in problems if text in line]


# built and drawn arrays

def test_built_array_passes_every_geometry_check():
    print(PROGRESS.format(GDS.relative_to(ROOT)))
    problems = check_array(GDS, DESIGN)
    assert not problems, "; ".join(problems)


@pytest.mark.parametrize("record", ["missing", "garbled"])
def test_check_reads_no_record(tmp_path, record):
    gds = array_cases.save(*array_cases.built(), tmp_path)
    if record == "missing":
        gds.with_suffix(".array.json").unlink()
    else:
        gds.with_suffix(".array.json").write_text("{not json")
    assert check_array(gds, DESIGN) == []


# wiring swapped in the drawing, the record left as planned

@pytest.mark.parametrize("first, second, figures", [
    ((1, 0), (-3, -11), ["CA: centroid (884.31, 1428.31) dbu", "CB: centroid (-517.84, -836.40) dbu"]),
    ((-4, -9), (-4, -10), []),
])
def test_swapped_wiring_fails_on_both_centroids(tmp_path, first, second, figures):
    print(f"swapping the wiring of the units at {first} and {second}")
    problems = check_array(draw_section(tmp_path, array_cases.swap(first, second)), DESIGN)
    assert having(problems, "CA: centroid") and having(problems, "CB: centroid"), problems
    for figure in figures:
        assert having(problems, figure), problems


# centroid limit: CA has 65 units, so moving one by 65 dbu moves its centroid by exactly 1 dbu

@pytest.mark.parametrize("dx, dy", [(65, 0), (-65, 0), (0, 65), (0, -65)])
def test_centroid_one_dbu_off_passes(tmp_path, dx, dy):
    problems = check_array(array_cases.moved_mim(tmp_path, "CA", dx, dy), DESIGN)
    assert not having(problems, "centroid"), problems
    assert len(having(problems, "CA unit at")) == 1, problems


@pytest.mark.parametrize("dx, dy", [(66, 0), (-66, 0), (0, 66), (0, -66)])
def test_centroid_just_past_one_dbu_fails(tmp_path, dx, dy):
    problems = check_array(array_cases.moved_mim(tmp_path, "CA", dx, dy), DESIGN)
    x, y = dx / 65, dy / 65
    assert having(problems, f"CA: centroid ({x:.2f}, {y:.2f}) dbu is off the centre"), problems
    assert len(having(problems, "CA unit at")) == 1, problems


# mirror rule

LOPSIDED = """
    B . A B
    A B C .
    C A A .
    B . C A
    . A B B
"""

UNPAIRED = """
    B B A .
    B . C A
    C A A .
    A . C B
    B A . B
"""

ODD_LOPSIDED = """
    . A C A
    C . A B
    C B B .
    B A C .
    A . A C
"""


def test_units_without_mirrors_fail_though_their_centroid_holds(tmp_path):
    gds = draw(tmp_path, arrange=lambda slots: grid(LOPSIDED))
    problems = check_array(gds, SMALL_DESIGN)
    assert problems == ["B: 4 units have no mirror unit, 0 may"], problems


def test_even_count_with_two_units_unpaired_fails(tmp_path):
    gds = draw(tmp_path, arrange=lambda slots: grid(UNPAIRED))
    problems = check_array(gds, SMALL_DESIGN)
    assert having(problems, "B: 2 units have no mirror unit, 0 may"), problems


def test_odd_count_past_one_three_slot_shape_fails_though_its_centroid_holds(tmp_path):
    gds = draw(tmp_path, arrange=lambda slots: grid(ODD_LOPSIDED))
    problems = check_array(gds, small_design(B=4, C=5))
    assert problems == ["C: 5 units have no mirror unit, 3 may"], problems


def test_odd_count_with_one_three_slot_shape_passes(tmp_path):
    print("checking a 4 x 5 array drawn from its own small design")
    slots = caparray.place(SMALL, array_cases.SMALL_COLUMNS, array_cases.SMALL_ROWS)
    assert sorted(slot for slot, name in slots.items() if name == "C") == [(-2, 0), (1, -1), (1, 1)]
    assert check_array(draw(tmp_path), SMALL_DESIGN) == []


# dummies and the grid

def test_one_missing_dummy_fails(tmp_path):
    problems = check_array(array_cases.without_dummy(tmp_path, (0, -12)), DESIGN)
    assert problems == ["the dummy ring is not complete: no dummy at slots [(0, -12)]"], problems


def test_top_dummy_row_one_um_outward_fails(tmp_path):
    print("moving the top row of dummies 1 um up, wiring and all")
    problems = check_array(array_cases.moved_top_row(tmp_path, 1000), DESIGN)
    assert len(having(problems, "DUMMY unit at")) == 11, problems
    assert all("102.280) um is off the grid" in line for line in having(problems, "DUMMY unit at")), problems
    assert having(problems, "the dummy ring is not complete"), problems
    assert not having(problems, "reaches no labelled port"), problems


def test_layout_without_units_fails(tmp_path):
    layout, top = array_cases.built()
    top.clear()
    problems = check_array(array_cases.save(layout, top, tmp_path), DESIGN)
    assert having(problems, "form no grid"), problems
    assert having(problems, "CA: 0 units drawn, the design has 65"), problems


# nets

@pytest.mark.parametrize("index", [0, -1])
def test_shield_wire_without_its_via_fails(tmp_path, index):
    print("leaving out the Via4 at the top of one VSS shield wire")
    problems = check_array(array_cases.without_shield_via(tmp_path, index), DESIGN)
    assert len(problems) == 1 and "a net on Metal5" in problems[0] and "reaches no labelled port" in problems[0], problems


def test_rail_without_its_joint_fails(tmp_path):
    problems = check_array(array_cases.without_rail_joint(tmp_path), DESIGN)
    assert having(problems, "a net on MIM near (-71.850, -101.280) um reaches no labelled port"), problems
    assert having(problems, "the dummy ring is not complete: no dummy at slots [(-5, -12), "), problems


def test_port_label_on_two_nets_fails(tmp_path):
    problems = check_array(array_cases.with_stray_port(tmp_path, "VSS", (0, 300000, 2000, 302000)), DESIGN)
    assert problems == ["port VSS labels 2 nets that are not joined"], problems


def test_unwired_extra_plate_fails(tmp_path):
    problems = check_array(array_cases.with_extra_mim(tmp_path, (900000, 0, 907000, 7000)), DESIGN)
    assert having(problems, "a net on MIM near (903.500, 3.500) um reaches no labelled port"), problems
    assert having(problems, "MIM plate at (903.500, 3.500) um has 0 Metal5 bottom plates"), problems


def test_plate_that_is_no_rectangle_fails(tmp_path):
    problems = check_array(array_cases.with_extra_mim(tmp_path, (74350, 2500, 75850, 3500)), DESIGN)
    assert having(problems, "is not a rectangle"), problems


def test_plates_of_a_capacitor_not_in_the_design_fail(tmp_path):
    design = copy.deepcopy(DESIGN)
    del design["laid_out"]["capacitor"]["CQ"]
    problems = check_array(GDS, design)
    assert len(having(problems, "has its top on TQ and its bottom on BQ, which is drawn but not in the design")) == 2, problems


def test_design_capacitors_on_the_same_nets_fail():
    design = copy.deepcopy(DESIGN)
    design["laid_out"]["capacitor"]["CK1"]["bottom"] = "V1"
    problems = check_array(GDS, design)
    assert having(problems, "CK1 and CA both join X1 and V1"), problems


# counts and rectangles

def test_unit_count_other_than_the_design_fails():
    design = copy.deepcopy(DESIGN)
    design["laid_out"]["capacitor"]["CA"]["whole"] = 64
    design["laid_out"]["capacitor"]["CZ"] = {"top": "TZ", "bottom": "BZ", "whole": 1, "rectangle_um": []}
    problems = check_array(GDS, design)
    assert having(problems, "CA: 65 units drawn, the design has 64"), problems
    assert having(problems, "CZ: 0 units drawn, the design has 1"), problems


@pytest.mark.parametrize("grow, sides", [(10, [4.46, 16.55]), (-10, [4.42, 16.55])])
def test_rectangle_of_the_wrong_size_fails(tmp_path, grow, sides):
    problems = check_array(array_cases.resized_rectangle(tmp_path, "C1", grow), DESIGN)
    assert having(problems, f"C1: rectangles [{sides}] um drawn, the design has [[4.44, 16.55]] um"), problems


# inputs

def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="build it first"):
        check_array(tmp_path / "none.gds", DESIGN)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(ValueError, match="can't be read"):
        check_array(garbled, DESIGN)
    design = copy.deepcopy(DESIGN)
    del design["laid_out"]["capacitor"]["CA"]["top"]
    with pytest.raises(ValueError, match="capacitor table can't be read"):
        check_array(GDS, design)
    with pytest.raises(ValueError, match="capacitor table can't be read"):
        check_array(GDS, {"laid_out": "none"})
    with pytest.raises(ValueError, match="no unit side or no capacitor"):
        check_array(GDS, {"laid_out": {"unit_side_um": 7, "capacitor": {}}})


# the fault's phrase

def test_fault_phrase_comes_from_the_centroid_check_alone(tmp_path):
    config = tomllib.loads((ROOT / "signoff" / "sc_biquad.toml").read_text())
    says = next(fault["says"] for fault in config["fault"] if fault["name"] == "array_units_swapped")
    print(f"looking for '{says}' in the problems of each case")
    assert says not in PROGRESS
    swapped = check_array(draw_section(tmp_path / "swap", array_cases.swap((1, 0), (-3, -11))), DESIGN)
    assert having(swapped, says), swapped
    others = (check_array(array_cases.with_extra_mim(tmp_path, (900000, 0, 907000, 7000)), DESIGN)
              + check_array(array_cases.moved_top_row(tmp_path, 1000), DESIGN)
              + check_array(draw(tmp_path, arrange=lambda slots: grid(LOPSIDED)), SMALL_DESIGN))
    assert others and not having(others, says), others


# placement

SMALL_PLACED = """
    B B A .
    B . C A
    C A A .
    A . C B
    . A B B
"""

PLACE = """
import sys
from quagen.primitives import caparray
from quagen.primitives.caparray import Capacitor
caps = [Capacitor(*line.split()[:3], int(line.split()[3])) for line in sys.argv[1:]]
print(sorted(caparray.place(caps, 4, 23).items()))
"""


def test_small_counts_give_the_written_slots():
    placed = caparray.place(SMALL, array_cases.SMALL_COLUMNS, array_cases.SMALL_ROWS)
    assert placed == grid(SMALL_PLACED)


def test_slots_do_not_depend_on_the_hash_seed():
    caps = ["CA X1 V1 65", "CB X2 OUT 101", "C2 T2 B2 3", "CE T3 B3 4", "CF T4 B4 4"]
    found = set()
    for seed in ("0", "1", "2", "3"):
        print(f"placing with PYTHONHASHSEED={seed}")
        run = subprocess.run([sys.executable, "-c", PLACE, *caps], capture_output=True, text=True, cwd=ROOT,
                             env={**os.environ, "PYTHONHASHSEED": seed}, timeout=60)
        assert run.returncode == 0, run.stderr
        found.add(run.stdout)
    assert len(found) == 1
    here = [Capacitor(*line.split()[:3], int(line.split()[3])) for line in caps]
    assert found.pop().strip() == str(sorted(caparray.place(here, 4, 23).items()))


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
