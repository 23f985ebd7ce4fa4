"""The section's schematic generator, its bench decks and the figures read from their records"""

import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "cells"))

import make_sc_biquad  # noqa: E402
import make_section_benches as benches  # noqa: E402
import section  # noqa: E402
import section_run  # noqa: E402

from quagen import measure  # noqa: E402
from quagen.measure import MeasureError  # noqa: E402

DESIGN = tomllib.loads((ROOT / "design/sc_biquad.toml").read_text())
VDD = 1.2
VCM = 0.6


# the schematic

def test_every_switch_of_the_design_is_one_instance_on_its_line():
    text = make_sc_biquad.netlist(DESIGN)
    lines = [line.split() for line in text.splitlines() if line.startswith("XS_")]
    assert len(lines) == len(DESIGN["laid_out"]["switch"]) == 14
    kinds = {(line[1], line[2]): (line[-1], line[3]) for line in lines}
    assert kinds[("T1", "X1")] == ("vgswitch", "G2E")
    assert kinds[("TQ", "X1")] == ("vgswitch", "G1E")
    assert kinds[("T1", "VCM")] == ("tgate", "T1V")
    assert kinds[("T2", "VCM")] == ("tgate", "P2ES")
    assert kinds[("B1", "IN")] == ("tgate", "P1")
    assert kinds[("BN", "VCM")] == ("tgate", "P2S")


def test_a_switch_with_no_clock_line_is_refused():
    design = {"laid_out": {**DESIGN["laid_out"], "switch": [{"node": "TQ", "to": "IN", "phase": "phi1"}]}}
    with pytest.raises(make_sc_biquad.NetworkError, match="TQ-IN"):
        make_sc_biquad.netlist(design)
    design["laid_out"]["switch"] = [{"node": "B1", "to": "IN", "phase": "phi3"}]
    with pytest.raises(make_sc_biquad.NetworkError, match="phi3"):
        make_sc_biquad.netlist(design)


def test_the_generator_stops_on_a_design_without_switches(tmp_path):
    source = tmp_path / "design.toml"
    source.write_text("[laid_out]\nvcm_v = 0.6\n")
    with pytest.raises(SystemExit, match="can't read"):
        make_sc_biquad.main(source, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_the_schematic_holds_the_array_and_both_otas_on_run():
    text = make_sc_biquad.netlist(DESIGN)
    assert "XOTA1 VCM X1 V1 IB1 VCM RUN VDD VSS ota" in text
    assert "XOTA2 VCM X2 OUT IB2 VCM RUN VDD VSS ota" in text
    assert "XBIAS VDD VSS RUN IB1 IB2 READY bias" in text
    assert " m=" not in text


# the decks

def test_the_mid_step_deck_sleeps_with_both_integrators_away_from_vcm():
    _, model = section.design()
    period = benches.midstep_sleep_period(model, VCM)
    low, high = (VCM + level for level in benches.MIDSTEP_LEVELS)
    out = model.step(low, high, period + 1, benches.MIDSTEP_STEP_PERIOD)
    v1 = model.step(low, high, period + 1, benches.MIDSTEP_STEP_PERIOD, output="V1")
    assert abs(out[period] - VCM) >= 0.1 and abs(v1[period] - VCM) >= 0.1
    assert abs(v1[period - 1] - VCM) < 0.1 or abs(out[period - 1] - VCM) < 0.1


def test_each_wake_deck_wakes_at_its_phase():
    decks = benches.decks(DESIGN)
    assert len([name for name in decks if name.startswith("wake_") and name != "wake_midstep.sp"]) == 6
    for name, offset in (("wake_high_p1.sp", 1), ("wake_low_p2.sp", 249), ("wake_high_worst.sp", 193)):
        line = next(line for line in decks[name].splitlines() if line.startswith("Ven"))
        rise = float(line.split()[-4].rstrip("u"))
        assert (rise - benches.CLK_DELAY) % benches.PERIOD == pytest.approx(offset)


# records made here from the z model, in the columns that the decks write

def record(path, model, vin_of_period, periods, en=None, current=None):
    """A wrdata table: P1 high from 6 to 128 us and P2S from 131 to 248 us of each running period.

    As the clock generator does, a period in which EN falls runs whole and the period in which it
    rises runs too; OUT follows the z model one step for each running period, and holds asleep.
    """
    step = 1e-6
    time = np.arange(0, benches.start(periods) * 1e-6, step)
    local = (time * 1e6 - benches.CLK_DELAY) % benches.PERIOD
    period = np.floor((time * 1e6 - benches.CLK_DELAY) / benches.PERIOD).astype(int)
    counts = np.arange(periods + 1)
    running = counts >= 1
    if en is not None:
        fall_period, rise_period = (int((edge * 1e6 - benches.CLK_DELAY) // benches.PERIOD) for edge in en)
        running &= (counts <= fall_period) | (counts >= rise_period)
    clipped = np.clip(period, 0, periods)
    on = running[clipped]
    p1 = np.where((local > 6) & (local < 128) & on, VDD, 0.0)
    # the decks start late in phase 2, 20 us before the first CLK rising edge
    p2 = np.where(((local > 131) & (local < 248) & on) | (time * 1e6 < benches.CLK_DELAY - 2), VDD, 0.0)
    vin = np.array([vin_of_period(k) for k in counts])
    steps = np.flatnonzero(running)
    out_steps = model.response(vin[steps])
    index = np.clip(np.cumsum(running) - 1, 0, None)
    out = out_steps[index[clipped]]
    vin_wave = vin[clipped]
    asleep = np.zeros(time.size, dtype=bool) if en is None else (time > en[0]) & (time < en[1])
    en_wave = np.where(asleep, 0.0, VDD)
    i_vdd = np.full(time.size, -1e-6) if current is None else current(time)
    state = model.dc_state(vin_of_period(0))
    steady = np.ones(time.size)
    columns = [out, vin_wave, en_wave, p1, p2, np.full(time.size, VCM), i_vdd, state["X1"] * steady,
               state["X2"] * steady, VDD * steady, VDD * steady, p2, p1, p1, p2]
    table = np.column_stack([np.column_stack([time, column]) for column in columns])
    np.savetxt(path, table)
    return path


def test_a_record_of_the_z_model_gives_the_realised_section(tmp_path):
    laid_out, model = section.design()
    path = record(tmp_path / "section.txt", model, lambda k: VCM + (0.1 if k >= 20 else -0.1), 160)
    figures = section.response_figures(path, VDD)
    assert figures["f0_error_pct"] == pytest.approx(laid_out["f0_error_pct"], abs=0.01)
    assert abs(figures["dc_gain_db"]) < 0.01
    assert figures["model_dev_db"] < 0.01
    assert figures["fit_residual_uv"] < 1
    assert abs(figures["gain40_error_db"]) < 0.01 and abs(figures["notch_error_pct"]) < 0.1


def test_a_record_without_the_named_signals_fails(tmp_path):
    path = tmp_path / "section.txt"
    np.savetxt(path, np.column_stack([np.arange(10.0), np.arange(10.0)]))
    with pytest.raises(MeasureError, match="unnamed signals"):
        section.read(path)
    path.write_text("0 1\n1 nonsense\n")
    with pytest.raises(MeasureError):
        section.read(path)
    with pytest.raises(MeasureError):
        section.read(tmp_path / "missing.txt")


def test_the_supply_means_tell_running_from_asleep_both_ways(tmp_path):
    _, model = section.design()
    fall = (benches.start(1 + benches.SUPPLY_SETTLE + benches.SUPPLY_COUNT) + benches.PHASE1_MID) * 1e-6
    periods = 1 + benches.SUPPLY_SETTLE + 2 * benches.SUPPLY_COUNT + benches.SUPPLY_ENTRY + 1
    for running, asleep in ((1e-6, 5e-9), (5e-9, 1e-6)):
        path = record(tmp_path / f"supply_{running}.txt", model, lambda k: VCM, periods,
                      current=lambda t: np.where(t < fall, -running, -asleep))
        figures = section.supply_figures(path, VDD)
        assert figures["idd_ua"] == pytest.approx(running * 1e6, rel=1e-6)
        assert figures["sleep_idd_na"] == pytest.approx(asleep * 1e9, rel=1e-6)


def test_a_supply_record_that_stops_early_fails(tmp_path):
    _, model = section.design()
    path = record(tmp_path / "short.txt", model, lambda k: VCM, 20)
    with pytest.raises(MeasureError, match="does not cover"):
        section.supply_figures(path, VDD)


def test_a_wake_record_reads_the_held_value_and_the_window(tmp_path):
    _, model = section.design()
    fall = (benches.start(5) + 60) * 1e-6
    rise = (benches.start(45) + 1) * 1e-6
    path = record(tmp_path / "wake.txt", model, lambda k: VCM + 0.25, 52, en=(fall, rise))
    figures = section.wake_figures(path, VDD, VCM)
    assert figures["v_held_v"] == pytest.approx(0.35, abs=1e-4)
    assert figures["wake_error_pct"] < 0.01
    assert 0 < figures["first_sample_us"] < 250


def test_a_wake_record_that_ends_in_its_window_fails(tmp_path):
    _, model = section.design()
    fall = (benches.start(5) + 60) * 1e-6
    rise = (benches.start(45) + 1) * 1e-6
    path = record(tmp_path / "wake.txt", model, lambda k: VCM + 0.25, 47, en=(fall, rise))
    with pytest.raises(MeasureError):
        section.wake_figures(path, VDD, VCM)


def test_the_worst_wake_run_is_taken_in_either_order():
    assert measure.worst([0.2, 0.7]) == measure.worst([0.7, 0.2]) == 0.7


def test_a_midstep_record_of_the_z_model_matches_its_reference(tmp_path):
    _, model = section.design()
    fall = (benches.start(46) + 60) * 1e-6
    rise = (benches.start(66) + 1) * 1e-6
    low, high = (VCM + level for level in benches.MIDSTEP_LEVELS)
    path = record(tmp_path / "mid.txt", model, lambda k: high if k >= 20 else low, 80, en=(fall, rise))
    # the record's samples follow the model sample by sample, so the reference run on the same
    # sampled input must agree, sleep or not
    figures = section.midstep_figures(path, VDD)
    assert figures["midstep_error_pct"] < 1


# phase sampling

def test_phase_pulses_keep_whole_pulses_only():
    time = np.linspace(0, 9, 901)
    phase = np.where((time % 4) < 2, 1.0, 0.0)
    pulses = measure.phase_pulses(time, phase, 0.5)
    # the pulse open at the start has no rise and the one open at the end no fall
    assert pulses.shape == (1, 2)
    assert pulses[0] == pytest.approx([4.0, 6.0], abs=0.01)
    instants, values = measure.sample_phase(time, time, phase, 0.5)
    assert instants[0] == pytest.approx(6.0 - 0.02, abs=0.01)


def test_a_phase_with_no_pulse_or_a_gap_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="no whole pulse"):
        measure.sample_phase(time, time, np.zeros(11), 0.5)
    phase = np.ones(11)
    phase[3] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.phase_pulses(time, phase, 0.5)


def test_a_midstep_record_with_a_phi2_missing_fails(tmp_path):
    _, model = section.design()
    fall = (benches.start(46) + 60) * 1e-6
    rise = (benches.start(66) + 1) * 1e-6
    path = record(tmp_path / "mid.txt", model, lambda k: VCM, 80, en=(fall, rise))
    table = np.loadtxt(path)
    # take away the phi2 of the period in which EN falls
    time = table[:, 0]
    table[(time > (benches.start(46) + 130) * 1e-6) & (time < benches.start(47) * 1e-6), 9] = 0.0
    np.savetxt(path, table)
    with pytest.raises(MeasureError, match="0 phi2 pulses"):
        section.midstep_figures(path, VDD)


# the start state

def test_every_deck_sets_the_start_state_and_the_solver():
    for name, text in benches.decks(DESIGN).items():
        lines = text.splitlines()
        ic = " ".join(line for line in lines if line.startswith(".ic"))
        for node, level in benches.START_IC.items():
            assert f"v({node})={level}" in ic, (name, node)
        assert any(line.startswith(".nodeset") and "xdut.xbias.vp" in line for line in lines), name
        assert "option method=trap chgtol=1e-15 trtol=1" in text and "rusage all" in text, name
        assert next(line for line in lines if line.startswith("Ven")).startswith("Ven en 0 pwl(0u {vdd}"), name
        clk = next(line for line in lines if line.startswith("Vclk"))
        assert "20u 0 20.02u {vdd} 21.02u {vdd}" in clk, name


def test_the_next_section_branch_is_in_its_phase_2_at_the_start():
    text = benches.decks(DESIGN)["wake_high_p1.sp"]
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith(("Vn1", "Vn2"))}
    assert sources["Vn2"].startswith("Vn2 n2 0 pulse({vdd} 0 16u")
    assert sources["Vn2b"].startswith("Vn2b n2b 0 pulse(0 {vdd} 16u")
    assert sources["Vn1"].startswith("Vn1 n1 0 pulse(0 {vdd}")


def start_record(tmp_path, changes):
    """A wake record of the z model with the t = 0 values of some columns changed, in V."""
    _, model = section.design()
    path = record(tmp_path / "start.txt", model, lambda k: VCM + 0.25, 52,
                  en=((benches.start(5) + 60) * 1e-6, (benches.start(45) + 1) * 1e-6))
    table = np.loadtxt(path)
    for name, change in changes.items():
        table[0, 2 * section.NAMES.index(name) + 1] += change
    np.savetxt(path, table)
    return path


@pytest.mark.parametrize("change, fails", [(0.9e-3, False), (1.1e-3, True)], ids=["just under", "just over"])
def test_a_start_just_past_1_mv_fails(tmp_path, change, fails):
    path = start_record(tmp_path, {"v(out)": change})
    if fails:
        with pytest.raises(MeasureError, match=r"start_error_mv = 1\.1, over 1 mV, worst at v\(out\)"):
            section.wake_figures(path, VDD, VCM)
    else:
        assert section.wake_figures(path, VDD, VCM)["start_error_mv"] == pytest.approx(0.9, abs=1e-6)


def test_the_start_error_is_the_greatest_in_either_order(tmp_path):
    _, model = section.design()
    for first, second in ((0.3e-3, -0.8e-3), (-0.8e-3, 0.3e-3)):
        path = start_record(tmp_path, {"v(xdut.ready)": first, "v(xdut.x2)": second})
        time, signals = section.read(path)
        assert section.start_error_mv(time, signals, VDD, model) == pytest.approx(0.8, abs=1e-6)


def test_a_record_whose_run_line_lost_the_start_fails(tmp_path):
    path = start_record(tmp_path, {"v(xdut.run)": -0.6})
    with pytest.raises(MeasureError, match=r"worst at v\(xdut.run\)"):
        section.wake_figures(path, VDD, VCM)


def test_a_record_that_does_not_start_at_zero_fails(tmp_path):
    path = start_record(tmp_path, {})
    table = np.loadtxt(path)[1:]
    np.savetxt(path, table)
    with pytest.raises(MeasureError, match="not at 0"):
        section.wake_figures(path, VDD, VCM)


# the response from three records

def test_the_dc_gain_comes_from_the_held_runs(tmp_path):
    laid_out, model = section.design()
    step = record(tmp_path / "step.txt", model,
                  lambda k: VCM + (0.1 if k >= benches.RESPONSE_STEP_PERIOD else -0.1), benches.RESPONSE_PERIODS)
    held = [record(tmp_path / f"dc_{name}.txt", model, lambda k, level=level: VCM + level, benches.DC_PERIODS)
            for name, level in benches.DC_LEVELS.items()]
    figures = section.response_figures(step, VDD, dc_paths=held)
    gain = sum(laid_out["realised_b"]) / sum(laid_out["realised_a"])
    print(f"DC gain {figures['dc_gain_db']:.6f} dB from the held runs, {figures['step_dc_gain_db']:.6f} dB from "
          f"the step record, {20 * np.log10(abs(gain)):.6f} dB realised")
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(abs(gain)), abs=1e-3)
    assert figures["dc_gain"] == pytest.approx(gain, rel=1e-3) and gain < 0

    # the runs given in the wrong order read the gain's sign, not its size, so they must agree
    swapped = section.response_figures(step, VDD, dc_paths=held[::-1])
    assert swapped["dc_gain_db"] == pytest.approx(figures["dc_gain_db"], abs=1e-9)


def test_the_response_post_script_needs_three_records(tmp_path, capsys):
    _, model = section.design()
    step = record(tmp_path / "step.txt", model, lambda k: VCM, 20)
    assert section.main(["response", str(step), "--vdd", "1.2"]) == 1
    assert "reads 3 records, got 1" in capsys.readouterr().err


# the design-time runner

def test_a_mismatch_sample_takes_the_mismatch_libraries_and_its_seed():
    text = section_run.header(section_run.corner("tt"), 7)
    assert "mos_tt_mismatch" in text and "cap_typ_mismatch" in text and ".option reltol=1e-4 seed=7" in text
    nominal = section_run.header(section_run.corner("tt"))
    assert "mismatch" not in nominal and "seed" not in nominal


@pytest.mark.parametrize("corner, sample", [("ss_hot", 1), ("tt", 0)])
def test_a_sample_off_the_typical_capacitors_or_without_a_seed_is_refused(corner, sample):
    with pytest.raises(section_run.RunError, match="mismatch samples run at the typical"):
        section_run.header(section_run.corner(corner), sample)


def test_an_unknown_corner_is_refused():
    with pytest.raises(section_run.RunError, match="no corner nokit_corner"):
        section_run.corner("nokit_corner")
