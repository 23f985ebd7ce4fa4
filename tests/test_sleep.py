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


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wake = load("sleep_wake")
LAID_OUT, UNITS, MODEL = wake.section_from(DESIGN)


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
