"""Sleep-state benches, their wake measure and the leakage budget"""

import importlib.util
import tomllib
from pathlib import Path

import numpy as np
import pytest

from quagen import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DESIGN = tomllib.loads((ROOT / "design" / "sc_biquad.toml").read_text())
DECKS = ("sleep_a.sp", "sleep_b.sp", "sleep_leak.sp")


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wake = load("sleep_wake")
make = load("make_sleep_benches")
LAID_OUT, UNITS, MODEL = wake.section_from(DESIGN)


def at_ff_hot(deck):
    """A deck as signoff runs it at ff, 85 C, 1.32 V with cap bcs, on the schematic cells."""
    deck = deck.replace("mos_tt", "mos_ff").replace("cap_typ", "cap_bcs").replace("../cells/", f"{ROOT}/cells/")
    deck = deck.replace(".param vdd=1.2 ", ".param vdd=1.32 ")
    title, rest = deck.split("\n", 1)
    return f"{title}\n.temp 85\n.option reltol=1e-4\n{rest}"


def schematic_units():
    return [line.split()[0].lower() for line in (ROOT / "cells/sc_biquad_caps.spice").read_text().splitlines()
            if line[:1] in "Xx"]


def test_committed_benches_equal_fresh_ones(tmp_path):
    print("typing out the sleep benches into a scratch folder")
    make.main(tmp_path)
    for name in DECKS:
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), f"{name}: run benches/make_sleep_benches.py"


def test_generator_fails_on_a_garbled_design(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text('[laid_out]\nvcm_v = 0.6\n')
    with pytest.raises(SystemExit, match="can't read the section"):
        make.main(tmp_path, broken)


def test_sleep_states_tie_every_switched_plate_to_vcm():
    table = make.sleep_table(DESIGN)
    closed_a = {(row["node"], row["to"]) for row in table if row["a"]}
    normal_vcm = {(row["node"], row["to"]) for row in table if row["phase"] == "phi2" and row["to"] == "VCM"}
    print(f"closed asleep in scheme a: {sorted(closed_a)}")
    assert closed_a == normal_vcm | {("T1", "VCM")}
    assert {(row["node"], row["to"]) for row in table if row["kind"] == "vgswitch"} == {("T1", "X1"), ("TQ", "X1"), ("T2", "X2")}

    # every plate is driven, held, or on VCM through a closed switch, in both schemes
    for scheme, held in (("a", {"X1", "X2"}), ("b", {"V1", "OUT"})):
        tied = {row["node"] for row in table if row[scheme] and row["to"] == "VCM"}
        driven = {"IN", "VCM", "V1", "OUT", "X1", "X2"} - held
        if scheme == "b":
            tied |= {row["to"] for row in table if row[scheme] and row["to"] in ("X1", "X2") and row["node"] in tied}
        for name, cap in LAID_OUT["capacitor"].items():
            for plate in (cap["bottom"], cap["top"]):
                assert plate in tied | driven | held, f"scheme {scheme}: {name}'s plate {plate} floats asleep"
        if scheme == "b":
            assert {"X1", "X2"} <= tied


def test_charge_responses_match_hand_formulas():
    found = wake.responses(MODEL)
    c2, cb, ca, cq = UNITS["C2"], UNITS["CB"], UNITS["CA"], UNITS["CQ"]
    print(f"X2: {found['X2']}, X1: {found['X1']} per unit of charge")
    # a charge on X2 moves OUT by q / CB at once; one on X1 moves V1 by q / (CA + CQ) at the first
    # phi1, which C2 carries onto CB
    assert found["X2"][0] == pytest.approx(1 / cb, rel=1e-9)
    assert found["X1"][0] == pytest.approx(-c2 / cb / (ca + cq), rel=1e-9)
    assert np.all(np.diff(np.abs(found["X1"])) > 0)


def test_budget_gives_the_example_of_the_plan_and_scales_with_the_capacitor_corner():
    rows = {(row["node"], row["sign"]): row for row in wake.budget()}
    x2 = rows["X2", "high"]["corners"]
    print(f"X2 may lose {x2['tt']['wake']['fc']:.2f} fC in 40 periods: {x2['tt']['wake']['pa']:.3f} pA at tt")
    assert x2["tt"]["wake"]["pa"] == pytest.approx(0.69, abs=0.005)
    assert x2["ss_hot"]["wake"]["pa"] == pytest.approx(1.1 * x2["tt"]["wake"]["pa"], rel=1e-9)
    assert x2["ff_cold"]["wake"]["pa"] == pytest.approx(0.9 * x2["tt"]["wake"]["pa"], rel=1e-9)
    assert x2["ff, 85 C, 1.32 V"]["wake"]["pa"] == x2["ff_cold"]["wake"]["pa"]
    assert x2["tt"]["droop"]["pa"] == pytest.approx(x2["tt"]["wake"]["pa"] * 0.5e-3 / 1.25e-3 / 10, rel=1e-9)
    assert rows["X2", "high"]["voltage_a"] == pytest.approx(0.6 + 0.25 * UNITS["CB"] / (UNITS["CB"] + UNITS["CK"]), abs=1e-3)


def figures_for(out_mv, v1_mv, held_mv=-250.0):
    """Deck figures with the same changes in every copy, as a sleep deck prints them."""
    found = {}
    for sign in wake.SIGNS:
        for periods in wake.SLEEPS.values():
            found[f"held_{sign}_{periods}_mv"] = held_mv if sign == "high" else -held_mv
            found[f"out_wake_{sign}_{periods}_mv"] = out_mv
            found[f"v1_wake_{sign}_{periods}_mv"] = v1_mv
    return found


def test_leakage_at_the_allowance_takes_its_share_of_the_row():
    rows = {(row["node"], row["sign"]): row for row in wake.budget()}
    unit = LAID_OUT["unit_ff"] * 1e-15
    charge_x2 = rows["X2", "high"]["corners"]["tt"]["wake"]["fc"] * 1e-15
    charge_x1 = rows["X1", "high"]["corners"]["tt"]["wake"]["fc"] * 1e-15
    out_mv = charge_x2 / (UNITS["CB"] * unit) * 1e3
    v1_mv = -charge_x1 / (UNITS["CA"] * unit) * 1e3
    found = wake.wake_figures(figures_for(out_mv, v1_mv), UNITS, MODEL)
    print(f"at the allowance: {found}")
    assert found["wake_from_out_pct"] == pytest.approx(0.5 * 2 / 3, rel=1e-6)
    assert found["wake_from_v1_pct"] == pytest.approx(0.5 / 3, rel=1e-6)
    assert found["wake_pct"] <= 0.5
    past = wake.wake_figures(figures_for(out_mv * 1.01, v1_mv * 1.01), UNITS, MODEL)
    assert past["wake_pct"] > found["wake_pct"] and past["wake_from_out_pct"] > 0.5 * 2 / 3


def test_wake_figures_take_the_worse_sign_in_both_orders():
    base = figures_for(0.1, 0.0)
    for first, second in (("high", "low"), ("low", "high")):
        figures = dict(base)
        figures[f"out_wake_{first}_40_mv"] = 2.0
        figures[f"out_wake_{second}_40_mv"] = -1.0
        found = wake.wake_figures(figures, UNITS, MODEL)
        print(f"{first} worse: {found['wake_pct']:.4f} %")
        assert found["wake_pct"] == pytest.approx(2.0 / 250 * 100, rel=1e-9)


def test_wake_window_ends_at_the_fifth_sample():
    found = wake.wake_figures(figures_for(0.0, 1.0), UNITS, MODEL)
    five = wake.responses(MODEL, 5)["X1"][4] * UNITS["CA"]
    six = wake.responses(MODEL, 6)["X1"][5] * UNITS["CA"]
    print(f"V1 up 1 mV: {found['wake_pct']:.5f} %, fifth sample {abs(five) / 250 * 100:.5f} %, sixth {abs(six) / 250 * 100:.5f} %")
    assert found["wake_pct"] == pytest.approx(abs(five) / 250 * 100, rel=1e-9)
    assert found["wake_pct"] < abs(six) / 250 * 100


def test_missing_or_garbled_figures_fail(tmp_path):
    figures = figures_for(0.1, 0.1)
    del figures["out_wake_low_400_mv"]
    with pytest.raises(wake.SleepError, match="out_wake_low_400_mv"):
        wake.wake_figures(figures, UNITS, MODEL)
    with pytest.raises(wake.SleepError, match="no distance"):
        wake.wake_figures(figures_for(0.1, 0.1, held_mv=0.0), UNITS, MODEL)
    garbled = tmp_path / "run.log"
    garbled.write_text("held_high_40_mv = nan\n")
    with pytest.raises(wake.SleepError, match="finite"):
        wake.read_figures(garbled)
    with pytest.raises(wake.SleepError, match="no such file"):
        wake.read_figures(tmp_path / "missing.log")
    short = tmp_path / "short.log"
    short.write_text("held_high_40_mv = -250\n")
    assert wake.main([str(short)]) == 1
    assert wake.main([str(tmp_path / "missing.log")]) == 1


def test_post_script_reads_a_deck_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in figures_for(0.5, 0.0).items()))
    assert wake.main([str(log)]) == 0
    printed = spice.figures(capsys.readouterr().out)
    print(printed)
    assert printed["wake_pct"] == pytest.approx(0.5 / 250 * 100, rel=1e-9)
    assert printed["droop_mv"] == pytest.approx(0.5, rel=1e-9)


def test_unit_series_resistor_drift_and_its_repair(tmp_path):
    """111 units of the kit's cap_cmim on a floating node with no device on it, 10 ms.

    With the kit's 55 mohm in each unit the node drifts by more than the leakage the benches
    measure; with the benches' 1 kohm it holds.
    """
    units = "\n".join(f"XCB_{index} x2 out cap_cmim w=7u l=7u" for index in range(111))
    drifts = {}
    for series in ("55m", make.UNIT_SERIES_OHM):
        alters = "\n".join(f"alter r.xcb_{index}.r1 r={series}" for index in range(111))
        deck = (f"* floating array node\n.lib cornerCAP.lib cap_bcs\n.option reltol=1e-4 abstol=1e-15\n{units}\n"
                f"Vout out 0 0.6\n.ic v(x2)=0.822\n.control\n{make.THREADS}\n{alters}\ntran 5u 10m 0 25u\n"
                f"meas tran late find v(x2) at=10m\nlet drift_mv = 1000 * (late - 0.822)\n"
                f'echo "drift_mv = $&drift_mv"\n.endc\n.end\n')
        drifts[series] = spice.figures(spice.run(deck, tmp_path / f"r{series}"))["drift_mv"]
        print(f"series {series}: drift {drifts[series]:+.4f} mV in 10 ms")
    assert abs(drifts["55m"]) > 0.2
    assert abs(drifts[make.UNIT_SERIES_OHM]) < 0.005


def test_droop_matches_the_leakage_over_the_node_capacitance(tmp_path):
    """Droop of both grounds in scheme a against I t / C at ff, 85 C, 1.32 V, on the schematic.

    I is the leakage bench's current of the devices on each ground at its sleep voltage, and C the
    array capacitors on it at cap bcs; the droop bench's change of V1 and OUT at wake is q / CA
    and q / CB.
    """
    droop_deck = make.droop_deck(DESIGN, "a", copies=[("high", 40)], array_names=schematic_units())
    print("running the droop bench of scheme a, one copy, and the leakage bench")
    droop = spice.figures(spice.run(at_ff_hot(droop_deck), tmp_path / "droop"))
    leak = spice.figures(spice.run(at_ff_hot(make.leak_deck(DESIGN)), tmp_path / "leak"))

    unit = LAID_OUT["unit_ff"] * 1e-15 * 0.9
    seconds = 40 * wake.PERIOD_S
    current = {"X2": leak["leak_vgswitch_x2_high_pa"] + leak["leak_pair_x2_high_pa"],
               "X1": 2 * leak["leak_vgswitch_x1_pa"] + leak["leak_pair_x1_pa"]}
    node = {"X2": UNITS["CB"] + UNITS["CK"], "X1": UNITS["CA"] + UNITS["CK1"]}
    wake_node = {"X2": ("out", UNITS["CB"]), "X1": ("v1", UNITS["CA"])}
    for ground in ("X1", "X2"):
        hand_mv = current[ground] * 1e-12 * seconds / (node[ground] * unit) * 1e3
        simulated_mv = -droop[f"{ground.lower()}_droop_high_40_mv"]
        partner, integrating = wake_node[ground]
        hand_wake_mv = current[ground] * 1e-12 * seconds / (integrating * unit) * 1e3
        simulated_wake_mv = droop[f"{partner}_wake_high_40_mv"]
        print(f"{ground}: {current[ground]:.3f} pA, droop hand {hand_mv:.3f} mV, simulated {simulated_mv:.3f} mV; "
              f"{partner} at wake hand {hand_wake_mv:.3f} mV, simulated {simulated_wake_mv:.3f} mV")
        assert simulated_mv == pytest.approx(hand_mv, rel=0.15)
        assert simulated_wake_mv == pytest.approx(hand_wake_mv, rel=0.15)
