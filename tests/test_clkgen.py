"""Clock generator: delay element, bench measures, gate-row layout"""

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from quagen import kit, spice
from quagen.geometry import read_top
from quagen.measure import MeasureError
from quagen.primitives import logic

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "clkgen.spice"
VDD = 1.2
US = 1e-6


def load_bench():
    spec = importlib.util.spec_from_file_location("clocks", ROOT / "benches" / "clocks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


clocks = load_bench()


# The ramp's gap against C dV / I

RAMP = """* clkgen ramp: {purpose}
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include {schematic}
Vdd vdd 0 {vdd}
"""


def thresholds(tmp_path):
    """The input levels at which the ramp's low and high threshold inverters put out half of VDD."""
    deck = RAMP.format(purpose="threshold inverters", schematic=SCHEMATIC, vdd=VDD) + "\n".join([
        "Vs s 0 0", "Xl s yl vdd 0 clkgen_low", "Xh s yh vdd 0 clkgen_high", ".control", f"dc vs 0 {VDD} 1m",
        f"meas dc low when v(yl)={VDD / 2}", f"meas dc high when v(yh)={VDD / 2}",
        'echo "low_v = $&low"', 'echo "high_v = $&high"', ".endc", ".end", ""])
    found = spice.figures(spice.run(deck, tmp_path / "thresholds"))
    return found["low_v"], found["high_v"]


def ramp_currents(tmp_path, levels):
    """Current of the ramp's long PMOS (XRP of the schematic) into S, gate low, with S held at each
    level, in A."""
    _, devices = logic.read_netlist(SCHEMATIC, "clkgen")
    ramp = next(device for device in devices if device.name == "XRP")
    lines = [RAMP.format(purpose="charging current", schematic=SCHEMATIC, vdd=VDD),
             f"Xp s 0 vdd vdd sg13_lv_pmos w={ramp.width:g}u l={ramp.length:g}u ng=1",
             "Vs s 0 0", ".control"]
    for index, level in enumerate(levels):
        lines += [f"alter vs dc = {level}", "op", f"let i{index} = i(vs)", f'echo "i{index} = $&i{index}"']
    lines += [".endc", ".end", ""]
    found = spice.figures(spice.run("\n".join(lines), tmp_path / "currents"))
    return [found[f"i{index}"] for index in range(len(levels))]


def test_gap_matches_c_dv_over_i(tmp_path):
    """The gap after phase 2 ends at tt: S charged by the long PMOS from the low threshold to the
    high one, C times the integral of dV / I by Simpson's rule over the two thresholds and their
    middle, against the gap of a schematic run of the cell. C is the 30 um x 30 um MIM from the kit's
    area and edge figures; the gates and junctions on S are left out, so the hand figure is a little
    short."""
    side = 30
    mim = kit.mim_capacitor()
    capacitance = side * side * mim["area"] + 4 * side * mim["edge"]
    low, high = thresholds(tmp_path)
    print(f"thresholds {low:.3f} V and {high:.3f} V; reading the ramp current there and between")
    currents = ramp_currents(tmp_path, [low, (low + high) / 2, high])
    hand = capacitance * (high - low) / 6 * (1 / currents[0] + 4 / currents[1] + 1 / currents[2])
    print("running the cell for two periods")
    corner = clocks.local_corner(tmp_path / "cell", netlist=SCHEMATIC)
    run = clocks.simulate(corner, "gap", [(10 * US, True)], 700 * US)
    gaps = [rise - [end for _, end in clocks.pulses(run, "p2s") if end is not None and end < rise][-1]
            for rise, _ in clocks.pulses(run, "p1") if rise is not None]
    print(f"C {capacitance * 1e12:.3f} pF, I {', '.join(f'{i * 1e9:.1f}' for i in currents)} nA: "
          f"hand {hand / US:.3f} us, simulated {', '.join(f'{gap / US:.3f}' for gap in gaps)} us")
    assert len(gaps) == 2
    for gap in gaps:
        assert gap == pytest.approx(hand, rel=0.2)


# Bench measures on drawn waveforms

def record(edges, end, levels=None, start_high=(), vcm=VDD / 2):
    """A Record with each signal toggled at its listed times, 1 ns edges, high from the start for
    the names in start_high; levels sets a signal to a constant voltage."""
    levels = levels or {}
    times = {0.0, end}
    for toggles in edges.values():
        for at in toggles:
            times |= {at - 0.5e-9, at + 0.5e-9}
    grid = np.array(sorted(times))
    signals = {}
    for name in clocks.SIGNALS:
        if name in levels:
            signals[name] = np.full(grid.size, float(levels[name]))
            continue
        high = name in start_high
        points = [(0.0, high)]
        for at in sorted(edges.get(name, [])):
            points += [(at - 0.5e-9, high), (at + 0.5e-9, not high)]
            high = not high
        points.append((end, high))
        signals[name] = np.interp(grid, [t for t, _ in points], [VDD * level for _, level in points])
    signals["vcm"] = np.full(grid.size, vcm)
    signals["i(vdd)"] = np.full(grid.size, -1e-9)
    return clocks.Record(grid, signals, VDD)


def two_phases(gap_12=2 * US, gap_21=2 * US, lead=0.5 * US):
    """Three periods of phi1 (P1, T1V, G1E) and phi2 (P2S, P2ES, G2E), phi2 high from the start
    and G2E falling at its usual time after the last phi2 starts, as into sleep; the gaps after a phi1 fall and
    after a phi2 fall, and the early phases' lead."""
    edges = {name: [] for name in clocks.PHASE1 + clocks.PHASE2}
    t = 10 * US
    for _ in range(3):
        start = t + gap_21
        end = start + 100 * US
        for name in clocks.PHASE2:
            edges[name].append(t - (lead if name in clocks.EARLY else 0))
        for name in clocks.PHASE1:
            edges[name] += [start, end - (lead if name in clocks.EARLY else 0)]
        t = end + gap_12 + 150 * US
        for name in clocks.PHASE2:
            edges[name].append(end + gap_12)
    edges["g2e"].append(edges["g2e"][-1] + 150 * US + gap_21 - lead)
    return edges


@pytest.mark.parametrize("gap_12, gap_21", [(1.0, 3.0), (3.0, 1.0)])
def test_nonoverlap_finds_the_least_gap_of_either_order(gap_12, gap_21):
    found, pair = clocks.nonoverlap(record(two_phases(gap_12 * US, gap_21 * US), 900 * US,
                                           start_high=clocks.PHASE2))
    print(f"gaps {gap_12} and {gap_21} us: least {found / US:.4f} us, {pair}")
    assert found / US == pytest.approx(min(gap_12, gap_21), abs=2e-3)


def test_overlapping_phases_give_a_negative_gap():
    edges = two_phases()
    edges["g2e"][2] += 3 * US
    found, pair = clocks.nonoverlap(record(edges, 900 * US, start_high=clocks.PHASE2))
    print(f"G2E held into phi1: least gap {found / US:.3f} us, {pair}")
    assert found < 0


@pytest.mark.parametrize("after, passes", [(1.001, True), (0.999, False)])
def test_sleep_order_just_past_its_bound(after, passes):
    edges = two_phases()
    last_fall = max(max(edges[name]) for name in ("g1e", "g2e", "p1"))
    edges["run"] = [1 * US, last_fall + after * US]
    found = clocks.sleep_order(record(edges, 900 * US, start_high=clocks.PHASE2))
    print(f"RUN falls {after} us after the last phase: {found / US:.4f} us")
    assert (found >= 1 * US) == passes


def test_run_falling_under_a_phase_is_negative():
    edges = two_phases()
    edges["run"] = [1 * US, edges["g1e"][-1] - 3 * US]
    found = clocks.sleep_order(record(edges, 900 * US, start_high=clocks.PHASE2))
    print(f"RUN falls 3 us before G1E and 3.5 us before P1: {found / US:.4f} us")
    assert found / US == pytest.approx(-3.5, abs=1e-3)


def test_shortest_phase_against_its_nominal():
    edges = two_phases()
    edges["p1"][-1] -= 0.3 * US
    found, name = clocks.min_phase(record(edges, 900 * US, start_high=clocks.PHASE2))
    print(f"the last P1 0.3 us short: {found / US:.4f} us on {name}")
    assert name == "p1" and found / US == pytest.approx(-0.3, abs=1e-3)


def test_early_lead_and_lag():
    lead, lag = clocks.early_lead(record(two_phases(lead=0.4 * US), 900 * US, start_high=clocks.PHASE2))
    print(f"lead {lead / US:.4f} us, lag {lag / US:.4f} us")
    assert lead / US == pytest.approx(0.4, abs=1e-3) and abs(lag) < 1e-3 * US


def test_sleep_entry_in_periods():
    edges = two_phases()
    edges["en"] = [5 * US, 300 * US]
    edges["run"] = [5 * US, 300 * US + 1.5 * clocks.PERIOD]
    found = clocks.sleep_entry(record(edges, 900 * US))
    assert found == pytest.approx(1.5, abs=1e-4)


@pytest.mark.parametrize("offset_mv, passes", [(9.9, True), (10.1, False)])
def test_sleep_levels_just_past_their_bound(offset_mv, passes):
    edges = {"run": [1 * US, 100 * US]}
    highs = [name for name, level in clocks.SLEEP_LEVELS.items() if level == 1]
    levels = {name: VDD / 2 for name, level in clocks.SLEEP_LEVELS.items() if level is None}
    levels["g2eb"] += offset_mv * 1e-3
    found = clocks.sleep_levels(record(edges, 500 * US, levels=levels, start_high=highs))
    print(f"G2EB {offset_mv} mV off VCM: {found * 1e3:.2f} mV")
    assert (found <= 10e-3) == passes


@pytest.mark.parametrize("run_fall, ready_fall, start", [(100, 125, 135), (125, 100, 135)])
def test_asleep_window_starts_after_the_later_of_run_and_ready(run_fall, ready_fall, start):
    edges = {"run": [1 * US, run_fall * US], "ready": [2 * US, ready_fall * US]}
    found, end = clocks.asleep_window(record(edges, 500 * US))
    assert found / US == pytest.approx(start, abs=1e-3) and end / US == pytest.approx(500)


def test_a_record_without_a_signal_fails():
    good = record(two_phases(), 900 * US, start_high=clocks.PHASE2)
    signals = dict(good.signals)
    del signals["g2eb"]
    with pytest.raises(MeasureError, match="g2eb"):
        clocks.Record(good.time, signals, VDD)


def test_a_record_of_one_point_fails():
    signals = {name: np.zeros(1) for name in clocks.SIGNALS}
    with pytest.raises(MeasureError, match="fewer than two"):
        clocks.Record(np.zeros(1), signals, VDD)


def test_measures_of_a_record_without_events_fail():
    empty = record({}, 900 * US)
    for measure in (clocks.nonoverlap, clocks.sleep_order, clocks.min_phase, clocks.early_lead, clocks.sleep_levels):
        with pytest.raises(MeasureError):
            measure(empty)


def ready_levels(en_edges, wakes, times):
    """READY's stand-in at each time, in volts."""
    values = [float(word.rstrip("u")) for word in clocks.ready_points(VDD, en_edges, wakes).split()]
    return [float(np.interp(at / US, values[0::2], values[1::2])) for at in times]


def test_ready_stand_in_of_the_full_run():
    edges = [(10 * US, True), (820 * US, False)]
    levels = ready_levels(edges, [10 * US], [5 * US, 71 * US, 73 * US, 821 * US, 1151 * US, 1153 * US])
    print("READY falls 150 us after the CLK rising edge at 1002 us that ends the run")
    assert levels == pytest.approx([0, 0, VDD, VDD, VDD, 0])


def test_ready_stand_in_stays_low_through_a_short_wake_and_high_through_a_running_low_pulse():
    edges = [(20 * US, True), (60 * US, False), (160 * US, True), (300 * US, False), (350 * US, True)]
    wakes = [20 * US, 160 * US]
    levels = ready_levels(edges, wakes, [70 * US, 85 * US, 221 * US, 223 * US, 320 * US, 400 * US])
    assert levels == pytest.approx([0, 0, 0, VDD, VDD, VDD])


def test_ready_stand_in_falls_at_a_waking_rise_before_its_own_fall():
    edges = [(160 * US, True), (300 * US, False), (520 * US, True)]
    levels = ready_levels(edges, [160 * US, 520 * US], [519 * US, 521 * US, 581 * US, 583 * US])
    assert levels == pytest.approx([VDD, 0, 0, VDD])


@pytest.mark.parametrize("ready_at, p1_at, lead", [(70, 252, 182), (252.1, 252, -0.1)])
def test_ready_lead_in_either_order(ready_at, p1_at, lead):
    """READY before the first P1 gives a positive lead; READY just after it, a negative one."""
    found = clocks.ready_lead(record({"ready": [ready_at * US], "p1": [p1_at * US]}, 900 * US), 8 * US)
    assert found / US == pytest.approx(lead, abs=1e-3)


def test_ready_lead_without_a_ready_fails():
    with pytest.raises(MeasureError):
        clocks.ready_lead(record({"p1": [252 * US]}, 900 * US), 8 * US)


@pytest.mark.parametrize("delays", [[], [(1e-4, 0.0), (math.nan, 5e-6)]])
def test_worst_delay_of_a_garbled_sweep_fails(delays):
    with pytest.raises(MeasureError):
        clocks.worst_delay(delays)


def test_worst_delay_keeps_the_first_of_equal_ones():
    assert clocks.worst_delay([(3e-4, 0.0), (4e-4, 5e-6), (4e-4, 10e-6)]) == (4e-4, 5e-6)


def test_sweep_covers_one_period_in_5_us_steps():
    phases = sorted({round(clocks.phase_of(clocks.SWEEP_START + index * clocks.SWEEP_STEP) / US, 6)
                     for index in range(round(clocks.PERIOD / clocks.SWEEP_STEP))})
    assert len(phases) == 50 and phases[1] - phases[0] == pytest.approx(5)


def test_deck_renders_without_placeholders(tmp_path):
    corner = clocks.Corner("tt", VDD, tmp_path / "header.spice", SCHEMATIC, tmp_path)
    folder = clocks.render(corner, "probe", [(10 * US, True), (20 * US, False)], 100 * US, True)
    deck = (folder / "run.sp").read_text()
    leftovers = [key for key in ("HEADER", "NETLIST", "BIAS_CELLS", "CLK_POINTS", "EN_POINTS", "READY_SOURCE",
                                 "STOP_WHEN", "TMAX", "{tstop}") if key in deck]
    assert not leftovers
    assert "stop when v(p2es) < 0.6" in deck
    assert "10.0000u 0 10.0010u 1.2 20.0000u 1.2 20.0010u 0" in deck
    assert "Vready ready 0 pwl(" in deck and "Xbias" not in deck


def test_full_run_deck_takes_ready_from_the_bias_cell(tmp_path):
    corner = clocks.Corner("tt", VDD, tmp_path / "header.spice", SCHEMATIC, tmp_path)
    deck = (clocks.render(corner, "probe", [(10 * US, True)], 100 * US, bias=True) / "run.sp").read_text()
    assert "Xbias vddb 0 run ib1 ib2 ready bias" in deck and "Vready" not in deck
    assert "cells/bias.spice" in deck and "cells/ota.spice" in deck and "run vddb 0 ota" in deck


def test_clk_has_its_breakpoints_after_each_edge():
    values = [float(field.rstrip("u")) for field in clocks.clk_points(VDD, 300 * US).split()]
    times, levels = values[0::2], values[1::2]
    ticks = [t for t, level in zip(times, levels) if 2 < t < 127 and level == VDD]
    print(f"{len(times)} vertices over 300 us")
    assert levels[times.index(2.02)] == VDD and levels[times.index(127.02)] == 0
    assert len(ticks) == clocks.CLK_TICKS + 1 and max(ticks) == pytest.approx(2.02 + clocks.CLK_TICKS)


# The netlist reader and the gate rows

NETLIST = """* probe
.subckt inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends inv
.subckt top IN OUT VDD VSS
X1 IN MID VDD VSS inv
X2 MID OUT VDD VSS inv
XC MID VSS cap_cmim w=5u l=5u
.ends top
"""


def test_flatten_names_nets_by_path():
    ports, devices = logic.flatten(NETLIST, "top")
    assert ports == ["IN", "OUT", "VDD", "VSS"]
    assert [device.name for device in devices] == ["X1/XP", "X1/XN", "X2/XP", "X2/XN", "XC"]
    assert devices[1].nets == ("MID", "IN", "VSS", "VSS")
    assert devices[4].kind == "c" and devices[4].width == 5.0


@pytest.mark.parametrize("change, says", [
    (("X2 MID OUT VDD VSS inv", "X2 MID OUT VDD inv"), "has 3 pins"),
    (("X2 MID OUT VDD VSS inv", "X2 MID OUT VDD VSS buf"), "neither a subckt"),
    (("XC MID VSS cap_cmim w=5u l=5u", "RC MID VSS 1k"), "no subcircuit instance"),
    (("XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1", "XN Y A VSS VSS sg13_lv_nmos l=0.13u"), "gives no w"),
    ((".ends top", ""), "has no .ends"),
])
def test_flatten_of_a_garbled_netlist_fails(change, says):
    with pytest.raises(logic.NetlistError, match=says):
        logic.flatten(NETLIST.replace(*change), "top")


def test_flatten_of_a_missing_cell_fails():
    with pytest.raises(logic.NetlistError, match="no .subckt clkgen"):
        logic.flatten(NETLIST, "clkgen")


def test_pack_keeps_kinds_apart_and_long_devices_alone():
    devices = [logic.Device(f"N{index}", "n", ("Y", "A", "VSS", "VSS"), 0.15, 0.13) for index in range(14)]
    devices.append(logic.Device("R", "p", ("X", "A", "VDD", "VDD"), 0.15, 20.0))
    devices.append(logic.Device("P", "p", ("X", "A", "VDD", "VDD"), 0.15, 1.0))
    rows = logic.pack(devices)
    shapes = [(kind, [finger.name for finger in fingers]) for kind, fingers in rows]
    print(shapes)
    assert shapes == [("n", [f"N{index}" for index in range(12)]), ("p", ["R"]), ("n", ["N12", "N13"]), ("p", ["P"])]


def test_pack_of_a_device_on_the_wrong_bulk_fails():
    with pytest.raises(logic.NetlistError, match="bulk on VSS"):
        logic.pack([logic.Device("P", "p", ("X", "A", "VDD", "VSS"), 0.15, 1.0)])


def test_columns_are_shared_only_by_spans_that_do_not_meet():
    index = logic.pack_columns([("a", 0, 10), ("b", 11, 20), ("c", 5, 15), ("d", 20, 30)], space=1)
    assert index == {"a": 0, "c": 1, "b": 0, "d": 1}


def test_crossings_keep_their_spacing():
    crossings = logic.Crossings()
    space = crossings.space["Metal5"]
    first = crossings.nearest([("Metal5", 100)], 0, 10000, 1000)
    second = crossings.nearest([("Metal5", 100)], 0, 10000, 1000)
    assert first == 1000 and abs(second - first) >= 200 + space
    with pytest.raises(logic.NetlistError):
        crossings.nearest([("Metal5", 100)], 1000, 1000, 1000)


# The built cell

def test_every_port_is_labelled_on_metal():
    layout, top = read_top(ROOT / "build" / "gds" / "clkgen.gds")
    labels = set()
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        pins = db.Region(top.shapes(kit.layer(layout, f"{metal}.pin")))
        for shape in top.shapes(kit.layer(layout, f"{metal}.text")).each():
            where = db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))
            if shape.is_text() and pins.interacting(where).count():
                labels.add(shape.text.string)
    ports = re.search(r"^\.subckt\s+clkgen\s+(.*)$", SCHEMATIC.read_text(), re.M).group(1).split()
    assert labels == set(ports)


def test_layout_is_the_same_on_every_build(tmp_path):
    digests = []
    for run in ("first", "second"):
        folder = tmp_path / run
        subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, 'layout'); import clkgen; "
                        f"from pathlib import Path; clkgen.build(Path('{folder}'))"], cwd=ROOT, check=True,
                       capture_output=True)
        digests.append((folder / "clkgen.gds").read_bytes())
    print("built the clock generator twice")
    assert digests[0] == digests[1]


@pytest.mark.parametrize("name", ["clock_overlap", "run_before_gating"])
def test_fault_patches_change_only_the_schematic(tmp_path, name):
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert patch.read_text().lower().startswith("# deliberate test bug")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "clkgen.spice").write_text(SCHEMATIC.read_text())
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    ports, devices = logic.read_netlist(tmp_path / "cells" / "clkgen.spice", "clkgen")
    _, clean = logic.read_netlist(SCHEMATIC, "clkgen")
    changed = [device.name for device, was in zip(devices, clean) if device != was]
    print(f"{name}: devices changed {changed}")
    assert len(devices) == len(clean) and changed and all(re.match(r"X(P2S|RI)/", device) for device in changed)
