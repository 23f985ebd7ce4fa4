import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from quagen import spice
from quagen.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELL = ROOT / "cells" / "bias.spice"
BIASED = ("ota_gain_biased.sp", "ota_settle_biased.sp", "ota_wake_biased.sp", "ota_supply_biased.sp")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load("bias_post", BENCHES / "bias.py")


def sizes():
    """W and L in um of every device of the schematic, by its name in lower case."""
    return {name.lower(): (float(w), float(l)) for name, w, l in
            re.findall(r"^(X\S+) .* w=([\d.]+)u l=([\d.]+)u", CELL.read_text(), re.M)}


# Hand check of the output current

BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19


def acm_f(level):
    """Channel potential against pinch-off, in thermal voltages, at a normalised current (ACM model)."""
    root = math.sqrt(1.0 + level)
    return root - 2.0 + math.log(root - 1.0)


def device_point(tmp_path, width, length, current, name):
    """Drain current and gm of one sg13_lv_nmos at tt, 27 C, drain at 0.3 V, gate set for current."""
    lines = ["* one device", ".lib cornerMOSlv.lib mos_tt", "Vg g 0 0.3", "Vd d 0 0.3",
             f"XN d g 0 0 sg13_lv_nmos w={width}u l={length}u ng=1", ".control", "dc Vg -0.3 1 0.5m",
             "let id = -i(Vd)", f"meas dc gate when id={current}", "alter Vg dc=$&gate", "op",
             "let gm = @n.xn.nsg13_lv_nmos[gm]", "let ids = @n.xn.nsg13_lv_nmos[ids]",
             'echo "gm = $&gm"', 'echo "ids = $&ids"', ".endc", ".end", ""]
    found = spice.figures(spice.run("\n".join(lines), tmp_path / name))
    return found["ids"], found["gm"]


def specific_current(current, gm, slope, thermal):
    """I_S of the ACM model from gm / I_D in saturation: gm / I_D = 2 / (n U_T (1 + sqrt(1 + i_f)))."""
    root = 2.0 / (slope * thermal * gm / current) - 1.0
    return current / (root * root - 1.0)


def hand_current(pair_specific, scm_specific, ratio_k, ratio_m, series):
    """Current of branch C (and so of each output) of the reference, in A.

    The pair sets VX to F(m I / I_S1) - F(I / (K I_S1)), M1 carrying m times the current of the K
    fingers of M2. The self-cascode sets VX to F(r x) - F(x) with x = I / I_SG, where MG and MR
    are `series` fingers in series each (so I_SG is a finger's I_S over `series`) and MR carries the
    currents of branches A and C, so r = 3. The current is where both agree.
    """
    grounded = scm_specific / series
    r = 1.0 + 2.0

    def gap(current):
        pair = acm_f(ratio_m * current / pair_specific) - acm_f(current / (ratio_k * pair_specific))
        cascode = acm_f(r * current / grounded) - acm_f(current / grounded)
        return pair - cascode

    return brentq(gap, 1e-11, 1e-5)


def simulated_output(tmp_path):
    deck = (BENCHES / "bias_dc.sp").read_text().replace("../cells/", f"{ROOT}/cells/")
    return spice.figures(spice.run(deck, tmp_path / "bias_dc"))["ib_na"] * 1e-9


def test_output_current_matches_the_self_cascode_formula(tmp_path):
    """The output at tt on the schematic against the reference's own formula in the ACM model.

    The slope factor n and each finger's specific current I_S are extracted from single-device
    operating points of sg13_lv_nmos at tt, 27 C, drain at 0.3 V: n from gm / I_D at 0.1 nA, I_S
    of an MR or MG finger at 100 nA and of an M1 finger at M1's own current. The formula leaves out
    DIBL, which raises VX by a few mV because M2's drain sits about 0.14 V above M1's, so it reads
    about 17 % low; a factor of two either way fails.
    """
    cell = sizes()
    pair, scm = cell["xm1"], cell["xmr1"]
    assert cell["xm2a"] == pair and cell["xmg1"] == scm
    series = len([name for name in cell if re.fullmatch(r"xmr\d", name)])
    assert series == len([name for name in cell if re.fullmatch(r"xmg\d", name)])
    ratio_k = len([name for name in cell if re.fullmatch(r"xm2[a-z]", name)])
    ratio_m = len([name for name in cell if re.fullmatch(r"xm4[a-z]", name)])
    thermal = BOLTZMANN_Q * (27 + 273.15)

    print("extracting n and I_S from single devices at tt")
    current, gm = device_point(tmp_path, *scm, 1e-10, "slope")
    slope = current / (gm * thermal)
    scm_specific = specific_current(*device_point(tmp_path, *scm, 1e-7, "scm"), slope, thermal)
    pair_specific = specific_current(*device_point(tmp_path, *pair, 52e-9, "pair"), slope, thermal)
    hand = hand_current(pair_specific, scm_specific, ratio_k, ratio_m, series)

    print("running bias_dc on the schematic at tt")
    simulated = simulated_output(tmp_path)
    print(f"n {slope:.3f}, I_S {scm_specific * 1e9:.2f} nA (MR finger), {pair_specific * 1e9:.2f} nA (M1 finger); "
          f"K {ratio_k}, m {ratio_m}, {series} series fingers: hand {hand * 1e9:.2f} nA, simulated {simulated * 1e9:.2f} nA")
    assert 0.75 < hand / simulated < 1.33


def test_hand_formula_answers_a_factor_of_two_in_the_self_cascode():
    baseline = hand_current(50e-9, 12e-9, 8, 2, 6)
    doubled = hand_current(50e-9, 24e-9, 8, 2, 6)
    print(f"{baseline * 1e9:.2f} nA, with twice the self-cascode's I_S {doubled * 1e9:.2f} nA")
    assert doubled / baseline == pytest.approx(2.0, rel=0.25)
    assert not 0.75 < doubled / baseline < 1.33


# Post script of the bias bench

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 300e-6, 30001)
    values = 26e-9 * (1 - np.exp(-time / 5e-6))
    print(f"settled after {post.settle_time(time, values, 0.0, 300e-6):.3f} us, 5 us ln 100 by hand")
    assert post.settle_time(time, values, 0.0, 300e-6) == pytest.approx(5 * math.log(100), rel=1e-3)


@pytest.mark.parametrize("offset, settled", [(0.0101, False), (0.0099, True)])
def test_settle_time_just_past_the_band(offset, settled):
    time = np.linspace(0, 100e-6, 1001)
    values = np.full(time.size, 20e-9)
    values[time < 80e-6] = 20e-9 * (1 + offset)
    found = post.settle_time(time, values, 0.0, 100e-6)
    print(f"{offset * 100:.2f} % off until 80 us: settled after {found:.2f} us")
    assert (found == 0.0) == settled
    if not settled:
        assert found == pytest.approx(80.0, abs=0.2)


def test_settle_time_of_a_dead_output_fails():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(MeasureError, match="no current flows"):
        post.settle_time(time, np.zeros(time.size), 0.0, 100e-6)


def ready_record(edges, points=10001, end=100e-6, vdd=1.2):
    time = np.linspace(0, end, points)
    level = np.zeros(points)
    for rise, fall in edges:
        level[(time >= rise) & (time < fall)] = vdd
    return time, level


def test_rise_reads_the_crossing():
    time, level = ready_record([(40e-6, 1.0)])
    assert post.rise(time, level, 0.6, 0.0, 100e-6) == pytest.approx(40e-6, abs=0.02e-6)


@pytest.mark.parametrize("edges, message", [([(30e-6, 31e-6), (40e-6, 1.0)], "fell again"), ([], "never rises"),
                                            ([(0.0, 1.0)], "already above")])
def test_rise_fails_a_glitch_a_missing_or_a_stuck_ready(edges, message):
    time, level = ready_record(edges)
    with pytest.raises(MeasureError, match=message):
        post.rise(time, level, 0.6, 0.0, 100e-6)


def bench_record(scale=(1.0, 1.0), ready_at=(40e-6, 60e-6, 740e-6)):
    """A record with the signals of benches/bias.sp: outputs settle exponentially after each start."""
    time = np.linspace(0, post.END, 50001)
    vdd = np.full(time.size, 1.2)

    def start(at, tau=4e-6, level=26e-9):
        return np.where(time >= at, level * (1 - np.exp(-(time - at) / tau)), 0.0)

    run_a = start(0.0) * (time < post.SLEEP_A) + start(post.WAKE_A)
    run_b = start(post.RUN_B)
    signals = {"vdd": vdd, "runa": vdd, "runb": vdd}
    signals["readya"] = np.where(((time > ready_at[0]) & (time < post.SLEEP_A)) | (time > ready_at[2]), 1.2, 0.0)
    signals["readyb"] = np.where(time > ready_at[1], 1.2, 0.0)
    signals["ib1a"], signals["ib2a"] = run_a * scale[0], run_a * scale[1]
    signals["ota1a"], signals["ota2a"] = run_a * 8, run_a * 8
    signals["ib1b"], signals["ib2b"] = run_b, run_b
    signals["ota1b"], signals["ota2b"] = run_b * 8, run_b * 8
    signals["idda"] = np.where(signals["readya"] > 0, 180e-9, 0.3e-9) + 0 * run_a
    return time, signals


def named(found, name):
    return [value for key, value in found if key == name]


def test_bench_figures_of_a_made_record():
    time, signals = bench_record()
    found = post.figures(time, signals)
    print(found)
    assert named(found, "ready_wake_us") == [pytest.approx(40.0, abs=0.05)]
    assert named(found, "ready_ramp_us") == [pytest.approx(40.0, abs=0.05)]
    assert named(found, "ready_run_high_us") == [pytest.approx(40.0, abs=0.05)]
    assert len(named(found, "ready_us")) == 2 and len(named(found, "ib_na")) == 4
    assert named(found, "startup_run_high_us") == [pytest.approx(4 * math.log(100), rel=1e-2)]
    assert named(found, "sleep_idd_na") == [pytest.approx(0.3, rel=1e-6)]
    assert named(found, "idd_ua") == [pytest.approx(0.18, rel=1e-6)]


@pytest.mark.parametrize("scale", [(1.0, 1.3), (1.3, 1.0)])
def test_bench_figures_take_the_worst_output_in_either_order(scale):
    time, signals = bench_record(scale=scale)
    # the larger output started later: its error at READY is the larger one
    late = "ib2a" if scale[1] > 1 else "ib1a"
    signals[late] = np.where(time >= post.WAKE_A + 20e-6,
                             signals[late].max() * (1 - np.exp(-(time - post.WAKE_A - 20e-6) / 4e-6)), 0.0) + \
        signals[late] * (time < post.SLEEP_A)
    found = post.figures(time, signals)
    error = named(found, "ready_error_wake_pct")[0]
    by_hand = 100 * math.exp(-20e-6 / 4e-6)
    print(f"{late} starts 20 us late: error at READY {error:.3f} %, {by_hand:.3f} % by hand")
    assert error == pytest.approx(by_hand, rel=1e-2)
    assert sorted(named(found, "ib_na"))[-1] == pytest.approx(26 * max(scale), rel=1e-3)


def test_bench_figures_fail_without_a_signal():
    time, signals = bench_record()
    del signals["readyb"]
    with pytest.raises(MeasureError, match="no signal readyb"):
        post.figures(time, signals)


def test_post_script_fails_on_a_missing_or_garbled_record(tmp_path):
    for text in (None, "", "time vdd\n0 1.2\n1e-6 garbled\n"):
        record = tmp_path / "bias.txt"
        if text is not None:
            record.write_text(text)
        done = subprocess.run([sys.executable, str(BENCHES / "bias.py"), str(record)], capture_output=True, text=True)
        print(done.stderr.strip())
        assert done.returncode != 0 and "bias:" in done.stderr


def test_deck_times_are_the_post_scripts():
    deck = (BENCHES / "bias.sp").read_text()
    ramp_a = re.search(r"^Vruna runa 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    ramp_b = re.search(r"^Vrunb runb 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    supply = re.search(r"^Vdda vdda 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    stop = re.search(r"^tran \S+ (\S+) uic$", deck, re.M).group(1)

    def seconds(text):
        return float(text.rstrip("u")) * 1e-6

    print(f"RUN of copy a {ramp_a}, of copy b {ramp_b}, VDD {supply}, stop {stop}")
    assert seconds(supply[2]) == pytest.approx(post.RAMP_END)
    assert seconds(ramp_a[4]) == pytest.approx(post.SLEEP_A) and seconds(ramp_a[8]) == pytest.approx(post.WAKE_A)
    assert seconds(ramp_b[2]) == pytest.approx(post.RUN_B)
    assert seconds(stop) == pytest.approx(post.END)


# Decks run from the bias cell

def test_committed_biased_benches_equal_fresh_ones(tmp_path):
    print("typing out the OTA benches into a scratch folder")
    load("make_ota_benches", BENCHES / "make_ota_benches.py").main(tmp_path)
    for name in BIASED:
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), f"{name}: run benches/make_ota_benches.py"


def test_biased_decks_keep_no_ideal_source():
    for name in BIASED:
        text = (BENCHES / name).read_text()
        print(f"{name}: {text.splitlines()[0]}")
        assert "generated by benches/make_ota_benches.py" in text.splitlines()[0]
        assert not re.search(r"^[IB]bias", text, re.M | re.I) and "ibias=20n" not in text
        assert re.search(r"^Xbias \S+ 0 en ib1 ib2 ready bias$", text, re.M)


@pytest.mark.parametrize("name", ["ota_gain.sp", "ota_settle.sp"])
def test_a_deck_without_its_ideal_source_fails(name):
    generator = load("make_ota_benches", BENCHES / "make_ota_benches.py")
    text = (BENCHES / name).read_text().replace("Ibias vdd ibias {ibias}\n", "")
    with pytest.raises(ValueError, match="appears 0 times"):
        generator.biased(name, text)


# Layout

def test_layout_is_the_same_on_every_build(tmp_path):
    digests = []
    for run in ("first", "second"):
        folder = tmp_path / run
        subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, 'layout'); import bias; "
                        f"from pathlib import Path; bias.build(Path('{folder}'))"], cwd=ROOT, check=True,
                       capture_output=True)
        digests.append((folder / "bias.gds").read_bytes())
    print("built the bias cell twice")
    assert digests[0] == digests[1]


def test_every_port_is_labelled_on_metal_in_the_top_cell():
    import klayout.db as db

    from quagen import kit
    from quagen.geometry import read_top
    layout, top = read_top(ROOT / "build" / "gds" / "bias.gds")
    labels = set()
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        pins = db.Region(top.shapes(kit.layer(layout, f"{metal}.pin")))
        for shape in top.shapes(kit.layer(layout, f"{metal}.text")).each():
            where = db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))
            if shape.is_text() and pins.interacting(where).count():
                labels.add(shape.text.string)
    ports = re.search(r"^\.subckt\s+bias\s+(.*)$", CELL.read_text(), re.M).group(1).split()
    print(f"labels {sorted(labels)}, ports {ports}")
    assert labels == set(ports)
