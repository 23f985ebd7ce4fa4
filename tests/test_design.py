"""Design script: sections, ratios, unit counts and the z model"""

import math
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cases import elliptic, ideal_section
from quagen import measure, spice
from quagen.filter import DesignError, cauer, network, realise
from quagen.filter.__main__ import design
from quagen.filter.zmodel import ZModel

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "design/ecg.toml"
COMMITTED = ROOT / "design/sc_biquad.toml"


@pytest.fixture(scope="module")
def spec():
    return cauer.read_spec(SPEC)


@pytest.fixture(scope="module")
def parts(spec):
    return cauer.sections(spec)


@pytest.fixture(scope="module")
def committed():
    return tomllib.loads(COMMITTED.read_text())


@pytest.fixture(scope="module")
def model(committed, spec):
    laid_out = committed["laid_out"]
    values = {name: entry["realised_units"] for name, entry in laid_out["capacitor"].items()}
    return ZModel(values, spec.fs, spec.vcm, unit_farad=laid_out["unit_ff"] * 1e-15)


def test_committed_design_is_fresh():
    print("design: regenerating design/sc_biquad.toml in memory")
    fresh = "\n".join(design(SPEC)).rstrip("\n") + "\n"
    assert COMMITTED.read_text() == fresh, "design/sc_biquad.toml differs from a fresh run: run make design"


def test_sections_match_jacobi_calculation(spec, parts):
    passband = cauer.prewarp(spec.passband_hz, spec.fs)
    poles, zeros = elliptic.poles_and_zeros(6, spec.ripple_db, spec.attenuation_db, passband)
    expected = sorted((elliptic.frequency_and_q(pole) for pole in poles), key=lambda pair: pair[1])
    expected_zeros = sorted((abs(zero) / (2 * math.pi) for zero in zeros), reverse=True)
    for part, (f0, q), zero in zip(parts, expected, expected_zeros):
        print(f"section: {part.f0_hz:.4f} Hz Q {part.q:.4f} zero {part.zero_hz:.3f}; Jacobi {f0:.4f} Hz Q {q:.4f} zero {zero:.3f}")
        assert part.f0_hz == pytest.approx(f0, rel=1e-3)
        assert part.q == pytest.approx(q, rel=1e-3)
        assert part.zero_hz == pytest.approx(zero, rel=1e-3)
    # the plan's figures for the laid-out section
    assert parts[0].f0_hz == pytest.approx(20.30, rel=1e-3)
    assert parts[0].q == pytest.approx(0.714, rel=1e-3)
    assert parts[0].zero_hz == pytest.approx(153, rel=1e-3)


def test_design_values_map_back_through_measure(parts, spec):
    f0, q = measure.f0_q(parts[0].a[1], parts[0].a[2], spec.fs)
    assert f0 == pytest.approx(parts[0].f0_hz, rel=1e-9)
    assert q == pytest.approx(parts[0].q, rel=1e-9)


def test_cascade_meets_the_mask(spec, parts):
    figures = cauer.mask_figures(spec, parts)
    print(f"cascade: ripple {figures['ripple_db']:.6f} dB, attenuation {figures['attenuation_db']:.4f} dB")
    assert figures["ripple_db"] <= spec.ripple_db
    assert figures["attenuation_db"] >= spec.attenuation_db
    for part in parts:
        assert part.b.sum() / part.a.sum() == pytest.approx(1, rel=1e-12)


def test_highest_q_takes_the_nearest_zero(parts):
    highest = max(parts, key=lambda part: part.q)
    assert highest.zero_hz == min(part.zero_hz for part in parts)


def test_realised_section_meets_its_own_bounds(committed):
    laid_out = committed["laid_out"]
    assert abs(laid_out["f0_error_pct"]) <= realise.F0_LIMIT_PCT
    assert abs(laid_out["zero_error_pct"]) <= realise.ZERO_LIMIT_PCT
    for name, cap in laid_out["capacitor"].items():
        assert cap["units"] >= realise.SMALLEST_UNITS, name
        assert abs(cap["error_pct"]) <= realise.RATIO_LIMIT_PCT, name
        if cap["rectangle_um"]:
            width, height = cap["rectangle_um"]
            share = realise.mim_value(width, height) / realise.mim_value(laid_out["unit_side_um"], laid_out["unit_side_um"])
            assert 1 <= share < 2, name


def test_network_matches_ideal_simulation(model, tmp_path):
    """The sympy transfer function against ngspice with ideal switches and amplifiers."""
    farad = {name: units * model.unit_farad for name, units in model.values.items()}
    expected = model.step(0.5, 0.7, 60, 20)
    start, end = ideal_section.phase1_window()
    errors = {}
    for swap in (None, "B1", "T2"):
        deck = ideal_section.deck(farad, model.dc_state(0.5), 60, 20, 0.5, 0.7, 0.6, swap=swap)
        folder = tmp_path / (swap or "clean")
        folder.mkdir()
        (folder / "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr[-500:]
        time, signals = measure.read_output(folder / "out.txt")
        sampled = measure.sample(time, signals["col1"], ideal_section.PERIOD, start, end, count=60)
        errors[swap] = np.abs(sampled - expected).max()
        print(f"ideal run, {swap or 'as drawn'}: largest difference from the z model {errors[swap] * 1e3:.4f} mV")
    assert errors[None] < 1e-4
    assert errors["B1"] > 5e-3 and errors["T2"] > 5e-3


def test_kt_c_noise_against_hand_calculation(model, spec):
    """C1's share: 2kT/C1 a sample, white to fs/2, through a low-pass of noise bandwidth pi f0 Q / 2."""
    parts, total = model.noise_uv()
    c1 = model.values["C1"] * model.unit_farad
    f0, q = measure.f0_q(model.a[1], model.a[2], spec.fs)
    bandwidth = math.pi * f0 * q / 2
    hand = math.sqrt(2 * realise.BOLTZMANN * realise.TEMPERATURE_K / c1 * 2 / spec.fs * bandwidth) * 1e6
    print(f"kT/C of C1: {parts['C1']:.2f} uV rms, hand {hand:.2f} uV rms; all switched capacitors {total:.1f} uV rms")
    assert parts["C1"] == pytest.approx(hand, rel=0.05)
    assert total <= realise.NOISE_LIMIT_UV * math.sqrt(realise.NOISE_SHARE)


def test_dc_state_and_response(model):
    state = model.dc_state(0.85)
    assert state["OUT"] == pytest.approx(0.6 - 0.25, abs=1e-3)
    assert state["X1"] == state["X2"] == 0.6
    assert model.response(np.full(50, 0.85))[-1] == pytest.approx(state["OUT"], abs=1e-9)
    assert abs(model.frequency([0.01])[0]) == pytest.approx(1, abs=1e-3)
    notch = model.fs / math.pi * math.atan(math.pi * model.figures()["zero_hz"] / model.fs)
    assert abs(model.frequency([notch])[0]) < 1e-3


def test_ratio_just_past_its_limit_fails():
    side = 7.0
    over = realise.Capacitor("CX", 2.0 / 1.00501, 2, None)
    with pytest.raises(DesignError, match="CX"):
        realise.check_ratios([over], side)
    under = realise.Capacitor("CY", 2.0 / 1.00499, 2, None)
    realise.check_ratios([under], side)
    low = realise.Capacitor("CZ", 2.0 / 0.99499, 2, None)
    with pytest.raises(DesignError, match="CZ"):
        realise.check_ratios([low], side)


def test_zero_just_past_its_limit_fails():
    with pytest.raises(DesignError, match="notch zero"):
        realise.check_figure("notch zero", 153.0, 153.0 * 1.0101, realise.ZERO_LIMIT_PCT)
    with pytest.raises(DesignError, match="notch zero"):
        realise.check_figure("notch zero", 153.0, 153.0 * 0.9899, realise.ZERO_LIMIT_PCT)
    realise.check_figure("notch zero", 153.0, 153.0 * 1.0099, realise.ZERO_LIMIT_PCT)
    with pytest.raises(DesignError, match="f0"):
        realise.check_figure("f0", 20.3, 20.3 * 1.00301, realise.F0_LIMIT_PCT)


def test_capacitor_below_two_units_fails():
    with pytest.raises(DesignError, match="below the smallest"):
        realise.split("CS", 1.99, 7.0)
    assert realise.split("CS", 2.0, 7.0).whole == 2


def test_rectangle_keeps_the_ratio():
    cap = realise.split("CR", 2.5, 7.0)
    assert cap.whole == 1 and cap.rectangle
    assert abs(cap.error_pct(7.0)) < 0.05


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("[filter\npassband_edge_hz = 40", "is not TOML"),
    ("[filter]\npassband_edge_hz = 40.0\n", "has no"),
])
def test_bad_specification_fails(tmp_path, text, message):
    path = tmp_path / "ecg.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DesignError, match=message):
        cauer.read_spec(path)


def test_garbled_value_fails(tmp_path):
    text = SPEC.read_text().replace("sample_rate_hz = 4000.0", 'sample_rate_hz = "fast"')
    path = tmp_path / "ecg.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match="not a number"):
        cauer.read_spec(path)


def test_design_command_fails_cleanly(tmp_path):
    output = tmp_path / "out.toml"
    done = subprocess.run(["python3", "-m", "quagen.filter", str(tmp_path / "none.toml"), str(output)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "is missing" in done.stderr
    assert not output.exists()


def test_network_refuses_a_short():
    net = network.biquad()
    net.switches.append(network.Switch("IN", "VCM", "phi1"))
    with pytest.raises(ValueError, match="shorts"):
        network.transfer(net)
