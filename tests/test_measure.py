import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from cases.measure.make_outputs import make_outputs
from quagen import measure, spice
from quagen.filter.zmodel import zero_hz
from quagen.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FS = 4000.0
F0, Q, FZ = 20.30, 0.714, 153.0
LAID_OUT = tomllib.loads((ROOT / "design" / "sc_biquad.toml").read_text())["laid_out"]
# step record periods, step period, periods of each DC run
SPLIT = (80, 18, 20)
RC_FILES = ["rc_binary.raw", "rc_ascii.raw", "rc_wrdata.txt", "rc_wrdata_vecnames.txt",
            "rc_wrdata_named.txt", "rc_wrdata_single.txt"]


@pytest.fixture(scope="session")
def outputs(tmp_path_factory):
    """The RC step's outputs, written by ngspice once for the session."""
    return make_outputs(tmp_path_factory.mktemp("rc_step"))


def biquad(f0=F0, q=Q, fz=FZ):
    """The section under test: DC gain -1, notch zeros at fz, bilinear at FS."""
    w0, wz = 2 * math.pi * f0, 2 * math.pi * fz
    return signal.bilinear(-(w0 ** 2 / wz ** 2) * np.array([1.0, 0.0, wz ** 2]), [1.0, w0 / q, w0 ** 2], FS)


def step_record(b, a, periods=160, step=20):
    """Input stepping from -0.1 V to +0.1 V at a period, the output starting settled."""
    u = np.where(np.arange(periods) < step, -0.1, 0.1)
    y, _ = signal.lfilter(b, a, u, zi=signal.lfilter_zi(b, a) * u[0])
    return y, u


def residual_bound():
    """The max of the fit residual row of signoff/sc_biquad.toml, in uV."""
    rows = tomllib.loads((ROOT / "signoff" / "sc_biquad.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["figure"] == "response.fit_residual_uv"]
    assert row["unit"] == "uV"
    return row["max"]


def z_poles(s_poles):
    """Bilinear images of s-plane poles, and the denominator terms a1, a2 they give."""
    z = [(1 + s / (2 * FS)) / (1 - s / (2 * FS)) for s in s_poles]
    return -(z[0] + z[1]).real, (z[0] * z[1]).real


# pole figures

def test_f0_q_of_a_complex_pair():
    w0 = 2 * math.pi * F0
    pole = w0 * complex(-1 / (2 * Q), math.sqrt(1 - 1 / (4 * Q * Q)))
    f0, q = measure.f0_q(*z_poles([pole, pole.conjugate()]), FS)
    print(f"complex pair: f0 {f0:.9f} Hz, Q {q:.9f}")
    assert f0 == pytest.approx(F0, rel=1e-10)
    assert q == pytest.approx(Q, rel=1e-10)


def test_f0_q_of_real_pairs_in_both_orders():
    for slow, fast in [(-2 * math.pi * 10.0, -2 * math.pi * 200.0), (-2 * math.pi * 50.0, -2 * math.pi * 50.0)]:
        forward = measure.f0_q(*z_poles([slow, fast]), FS)
        backward = measure.f0_q(*z_poles([fast, slow]), FS)
        w0 = math.sqrt(slow * fast)
        print(f"real pair {slow:.1f}, {fast:.1f} rad/s: f0 {forward[0]:.6f} Hz, Q {forward[1]:.6f}")
        assert forward == pytest.approx(backward, rel=1e-12)
        assert forward[0] == pytest.approx(w0 / (2 * math.pi), rel=1e-10)
        assert forward[1] == pytest.approx(w0 / -(slow + fast), rel=1e-10)


def test_f0_q_of_odd_poles_gives_figures():
    f0, q = measure.f0_q(*z_poles([2 * math.pi * complex(5.0, 20.0), 2 * math.pi * complex(5.0, -20.0)]), FS)
    assert q < 0
    f0, q = measure.f0_q(*z_poles([-2 * math.pi * 10.0, 2 * math.pi * 30.0]), FS)
    assert math.isfinite(f0) and math.isfinite(q)
    f0, _ = measure.f0_q(0.5, -0.5, FS)
    assert f0 == math.inf


# biquad fit

def test_fit_recovers_a_clean_biquad():
    b, a = biquad()
    y, u = step_record(b, a)
    fit = measure.fit_biquad(y, u, FS)
    f0, q = measure.f0_q(a[1], a[2], FS)
    print(f"true f0 {f0:.6f} Hz, Q {q:.6f}; fit f0 {fit['f0_hz']:.6f} Hz, Q {fit['q']:.6f}, {fit['method']}")
    assert (f0, q) == pytest.approx((F0, Q), rel=1e-9)
    assert fit["f0_hz"] == pytest.approx(f0, rel=1e-4)
    assert fit["q"] == pytest.approx(q, rel=1e-4)
    assert fit["dc_gain"] == pytest.approx(-1.0, rel=1e-6)
    assert fit["stable"] and fit["method"] == "output error"
    assert measure.model_dev_db(fit, b, a, FS) < 1e-4


def test_fit_ignores_an_output_offset():
    b, a = biquad()
    y, u = step_record(b, a)
    fit = measure.fit_biquad(y + 5e-3, u, FS)
    print(f"DC gain with a 5 mV offset: {fit['dc_gain_db']:.3g} dB")
    assert abs(fit["dc_gain_db"]) < 0.01


@pytest.mark.parametrize("periods, step", [
    pytest.param(160, 20, marks=pytest.mark.xfail(strict=True, reason=(
        "20 settled periods before the step do not pin the start level while both initial states and the "
        "constant term are free: the DC gain spread is 0.013 dB rms, the worst of 200 draws 0.042 dB"))),
    (240, 80),
], ids=["160 periods, step at 20", "240 periods, step at 80"])
def test_fit_holds_the_dc_gain_under_noise(periods, step):
    b, a = biquad()
    y, u = step_record(b, a, periods, step)
    errors = []
    for seed in range(200):
        noisy = y + np.random.default_rng(seed).normal(0.0, 20e-6, y.size)
        errors.append(abs(measure.fit_biquad(noisy, u, FS)["dc_gain_db"]))
    print(f"{periods} periods, step at {step}: worst DC-gain error {max(errors):.4f} dB "
          f"(seed {int(np.argmax(errors))}), rms {math.sqrt(np.mean(np.square(errors))):.4f} dB over 200 draws")
    assert max(errors) < 0.02


def test_fit_of_real_poles_gives_figures():
    b, a = biquad(q=0.3)
    y, u = step_record(b, a)
    fit = measure.fit_biquad(y, u, FS)
    print(f"real poles: f0 {fit['f0_hz']:.4f} Hz, Q {fit['q']:.4f}, {fit['method']}")
    assert all(math.isfinite(fit[name]) for name in ("f0_hz", "q", "dc_gain_db", "rms_residual"))
    assert fit["q"] == pytest.approx(0.3, rel=1e-4)


def test_fit_of_an_unstable_record_gives_figures():
    a1, a2 = -2 * 1.02 * math.cos(0.05), 1.02 ** 2
    y, u = step_record([0.01, 0.0, 0.0], [1.0, a1, a2])
    fit = measure.fit_biquad(y, u, FS)
    print(f"unstable: f0 {fit['f0_hz']:.4f} Hz, Q {fit['q']:.4f}, stable {fit['stable']}, {fit['method']}")
    assert not fit["stable"]
    assert fit["q"] < 0
    assert (fit["a1"], fit["a2"]) == pytest.approx((a1, a2), rel=1e-6)


def test_fit_keeps_the_equation_error_when_the_refinement_fails(monkeypatch):
    def refuse(*arguments, **options):
        raise ValueError("Residuals are not finite in the initial point.")

    monkeypatch.setattr(measure.optimize, "least_squares", refuse)
    b, a = biquad()
    y, u = step_record(b, a)
    fit = measure.fit_biquad(y, u, FS)
    print(f"without refinement: f0 {fit['f0_hz']:.6f} Hz, Q {fit['q']:.6f}, {fit['method']}")
    assert fit["method"] == "equation error"
    assert fit["f0_hz"] == pytest.approx(F0, rel=1e-4)


def test_fit_needs_twenty_samples():
    b, a = biquad()
    y, u = step_record(b, a, periods=19, step=5)
    with pytest.raises(MeasureError, match="20 samples"):
        measure.fit_biquad(y, u, FS)


@pytest.mark.parametrize("case", ["nan output", "nan input", "short output", "short input"])
def test_fit_of_garbled_samples_fails(case):
    y, u = step_record(*biquad())
    if case == "nan output":
        y[80] = math.nan
    elif case == "nan input":
        u[80] = math.nan
    elif case == "short output":
        y = y[:-1]
    else:
        u = u[:-1]
    with pytest.raises(MeasureError, match="not finite|must match") as error:
        measure.fit_biquad(y, u, FS)
    print(f"{case}: {error.value}")


# fit residual

@pytest.mark.parametrize("side", [1.01, 0.99], ids=["just over", "just under"])
def test_output_residual_just_past_the_bound(side):
    # Run the true section from its settled start, so the residual is the planted error alone.
    b, a = biquad()
    y, u = step_record(b, a)
    settled = y[0]
    fit = {"a1": a[1], "a2": a[2], "b0": b[0], "b1": b[1], "b2": b[2], "c": 0.0,
           "y_minus1": settled, "y_minus2": settled}
    bound = residual_bound()
    error = np.where(np.arange(y.size) % 2, 1.0, -1.0) * side * bound * 1e-6
    found = measure.output_residual(fit, y + error, u) * 1e6
    print(f"planted {side * bound:.4f} uV rms, residual {found:.6f} uV against {bound} uV")
    assert found == pytest.approx(side * bound, rel=1e-6)
    assert (found > bound) == (side > 1)


def test_output_residual_of_a_runaway_fit_is_infinite():
    y, u = step_record(*biquad())
    fit = {"a1": -400.0, "a2": 40000.0, "b0": 1.0, "b1": 0.0, "b2": 0.0, "c": 0.0, "y_minus1": 0.1, "y_minus2": 0.1}
    assert measure.output_residual(fit, y, u) == math.inf


def test_output_residual_of_garbled_samples_fails():
    y, u = step_record(*biquad())
    fit = measure.fit_biquad(y, u, FS)
    with pytest.raises(MeasureError, match="must match"):
        measure.output_residual(fit, y[:-1], u)
    y[3] = math.inf
    with pytest.raises(MeasureError, match="not finite"):
        measure.output_residual(fit, y, u)


def test_fit_residual_of_white_noise_is_over_the_bound():
    _, u = step_record(*biquad())
    bound = residual_bound()
    found = []
    for seed in range(5):
        noise = np.random.default_rng(seed).normal(0.0, 50e-3, u.size)
        found.append(measure.fit_biquad(noise, u, FS)["output_rms"] * 1e6)
    print(f"50 mV rms white noise: residual {min(found):.0f} to {max(found):.0f} uV over 5 draws, bound {bound} uV")
    assert min(found) > 100 * bound


def test_fit_residual_of_a_clean_biquad_is_far_under_the_bound():
    y, u = step_record(*biquad())
    fit = measure.fit_biquad(y, u, FS)
    print(f"clean biquad: residual {fit['output_rms'] * 1e6:.3g} uV, bound {residual_bound()} uV")
    assert fit["output_rms"] * 1e6 < 1e-3 * residual_bound()


def test_fit_residual_is_the_output_error_after_a_failed_refinement(monkeypatch):
    def refuse(*arguments, **options):
        raise ValueError("Residuals are not finite in the initial point.")

    monkeypatch.setattr(measure.optimize, "least_squares", refuse)
    _, u = step_record(*biquad())
    noise = np.random.default_rng(3).normal(0.0, 50e-3, u.size)
    fit = measure.fit_biquad(noise, u, FS)
    print(f"equation error {fit['rms_residual'] * 1e3:.3f} mV, output error {fit['output_rms'] * 1e3:.3f} mV")
    assert fit["method"] == "equation error"
    assert fit["output_rms"] == measure.output_residual(fit, noise, u)
    assert fit["output_rms"] != pytest.approx(fit["rms_residual"], rel=1e-3)


# model deviation

def test_model_dev_db():
    b, a = biquad()
    fit = {"b0": b[0], "b1": b[1], "b2": b[2], "a1": a[1], "a2": a[2]}
    assert measure.model_dev_db(fit, b, a, FS) == pytest.approx(0.0, abs=1e-12)

    found = {}
    for change in (1.0, 0.101):
        scale = 10 ** (change / 20)
        louder = dict(fit, b0=b[0] * scale, b1=b[1] * scale, b2=b[2] * scale)
        found[change] = measure.model_dev_db(louder, b, a, FS)
        print(f"gain up by {change} dB reads {found[change]:.9f} dB")
    assert found[1.0] == pytest.approx(1.0, abs=1e-6)
    assert found[0.101] > 0.1


def test_model_dev_db_takes_the_greatest_deviation_over_frequency():
    # A 25-period comb of 0.5 on the model dips to 1 - 0.5 at 80 Hz, mid-grid, and peaks at
    # 1 + 0.5 at 160 and 320 Hz; the other grid points lie between.
    b, a = biquad()
    fit = {"b0": b[0], "b1": b[1], "b2": b[2], "a1": a[1], "a2": a[2]}
    comb = np.zeros(26)
    comb[0], comb[25] = 1.0, 0.5
    found = measure.model_dev_db(fit, np.convolve(b, comb), a, FS, f_low=20.0, f_high=320.0, points=9)
    print(f"comb deviation {found:.9f} dB, expected {-20 * math.log10(0.5):.9f} dB at 80 Hz")
    assert found == pytest.approx(-20 * math.log10(0.5), rel=1e-9)


# DC gain of two runs

def from_rest(b, a, u, level):
    """Output of the section (b, a) for input u, its output held at level before the record."""
    start = signal.lfiltic(b, a, [level, level], [u[0], u[0]])
    return signal.lfilter(b, a, u, zi=start)[0]


def off_section(gain_db, f0_scale):
    b, a = biquad(f0=F0 * f0_scale)
    return b * 10 ** (gain_db / 20), a


def split_records(b, a, noise=lambda count: 0.0):
    """The step record and the two DC runs of SPLIT, each started from the z model's DC state."""
    periods, step, runs = SPLIT
    model_gain = sum(LAID_OUT["realised_b"]) / sum(LAID_OUT["realised_a"])
    u = np.where(np.arange(periods) < step, -0.1, 0.1)
    y = from_rest(b, a, u, -0.1 * model_gain) + noise(periods)
    high = from_rest(b, a, np.full(runs, 0.1), 0.1 * model_gain) + noise(runs)
    low = from_rest(b, a, np.full(runs, -0.1), -0.1 * model_gain) + noise(runs)
    return y, u, high, low


def response(b, a, dc_gain):
    """Figures of a response (b, a), the DC gain given apart."""
    f0, q = measure.f0_q(a[1], a[2], FS)
    _, gains = signal.freqz(b, a, [40.0, 50.0], fs=FS)
    fit = {"b0": b[0], "b1": b[1], "b2": b[2], "a1": a[1], "a2": a[2]}
    deviation = measure.model_dev_db(fit, LAID_OUT["realised_b"], LAID_OUT["realised_a"], FS)
    return {"f0": f0, "q": q, "dc_gain_db": 20 * math.log10(abs(dc_gain)), "notch": zero_hz(b, FS),
            "gain40_db": 20 * math.log10(abs(gains[0])), "gain50_db": 20 * math.log10(abs(gains[1])),
            "model_dev_db": deviation}


def split_response(y, u, high, low):
    fit = measure.fit_biquad(y, u, FS)
    dc_gain = measure.dc_gain_of_runs(high, low, 0.1, -0.1, fit["a1"], fit["a2"])
    return response([fit["b0"], fit["b1"], fit["b2"]], [1.0, fit["a1"], fit["a2"]], dc_gain)


@pytest.mark.parametrize("gain_db, f0_scale", [
    pytest.param(0.0, 1.0, id="realised section", marks=pytest.mark.xfail(strict=True, reason=(
        "80 periods do not pin the poles and zeros under 20 uV of white noise, nor two runs of 20 the DC gain: the "
        "worst of 200 draws is 0.39 % in f0, 1.9 % in Q, 0.059 dB in DC gain, 0.55 % in the notch, 0.058 and "
        "0.049 dB at 40 and 50 Hz and 12 dB in model deviation, a tenth of the limits is 0.2 %, 0.5 %, 0.02 dB, "
        "0.1 %, 0.02 dB and 0.01 dB"))),
    pytest.param(0.3, 1.01, id="section 0.3 dB and 1 % off", marks=pytest.mark.xfail(strict=True, reason=(
        "as for the realised section, the worst of 200 draws 0.37 % in f0, 1.8 % in Q, 0.054 dB in DC gain, "
        "0.52 % in the notch, 0.056 and 0.047 dB at 40 and 50 Hz and 9.3 dB in model deviation"))),
])
def test_split_holds_every_figure_under_noise(gain_db, f0_scale):
    if f0_scale == 1.0:
        b, a = np.array(LAID_OUT["realised_b"]), np.array(LAID_OUT["realised_a"])
    else:
        b, a = off_section(gain_db, f0_scale)
    true = response(b, a, b.sum() / a.sum())
    tenths = {"f0": 0.2, "q": 0.5, "dc_gain_db": 0.02, "notch": 0.1, "gain40_db": 0.02, "gain50_db": 0.02,
              "model_dev_db": 0.01}
    worst = {name: (0.0, 0) for name in tenths}

    # take the worst error of each figure over the draws
    for seed in range(200):
        rng = np.random.default_rng(seed)
        found = split_response(*split_records(b, a, lambda count: rng.normal(0.0, 20e-6, count)))
        for name in tenths:
            relative = name in ("f0", "q", "notch")
            error = abs(100 * (found[name] / true[name] - 1) if relative else found[name] - true[name])
            if error > worst[name][0]:
                worst[name] = (error, seed)
    for name, (error, seed) in worst.items():
        print(f"{name}: worst error {error:.4f} (seed {seed}), a tenth of the limit is {tenths[name]}")
    assert all(worst[name][0] < tenths[name] for name in tenths)


@pytest.mark.parametrize("gain_db, f0_scale", [(-0.3, 0.99), (0.3, 1.01)], ids=["low and slow", "high and fast"])
def test_dc_gain_of_clean_runs(gain_db, f0_scale):
    found = split_response(*split_records(*off_section(gain_db, f0_scale)))
    print(f"section {gain_db} dB off reads {found['dc_gain_db']:.9f} dB")
    assert found["dc_gain_db"] == pytest.approx(gain_db, abs=1e-5)


def test_dc_gain_of_runs_in_either_order():
    b, a = off_section(0.3, 1.01)
    rng = np.random.default_rng(5)
    _, _, high, low = split_records(b, a, lambda count: rng.normal(0.0, 20e-6, count))
    forward = measure.dc_gain_of_runs(high, low, 0.1, -0.1, a[1], a[2])
    backward = measure.dc_gain_of_runs(low, high, -0.1, 0.1, a[1], a[2])
    print(f"DC gain {forward:.9f} and {backward:.9f}")
    assert forward == backward


@pytest.mark.parametrize("case, says", [
    ("three samples", "four samples"),
    ("nan sample", "not finite"),
    ("equal input levels", "no step"),
    ("unstable poles", "not stable"),
    ("nan pole", "not stable"),
    ("unequal lengths", "must match"),
])
def test_dc_gain_of_bad_runs_fails(case, says):
    b, a = off_section(0.3, 1.01)
    _, _, high, low = split_records(b, a)
    levels, poles = [0.1, -0.1], [a[1], a[2]]
    if case == "three samples":
        high, low = high[:3], low[:3]
    elif case == "nan sample":
        low[7] = math.nan
    elif case == "equal input levels":
        levels = [0.1, 0.1]
    elif case == "unstable poles":
        poles = [-2 * 1.02 * math.cos(0.05), 1.02 ** 2]
    elif case == "nan pole":
        poles[0] = math.nan
    else:
        low = low[:-1]
    with pytest.raises(MeasureError, match=says) as error:
        measure.dc_gain_of_runs(high, low, *levels, *poles)
    print(f"{case}: {error.value}")


@pytest.mark.parametrize("gain_db", [0.21, 0.19], ids=["just over", "just under"])
def test_dc_gain_just_past_the_limit(gain_db):
    found = split_response(*split_records(*off_section(gain_db, 1.01)))["dc_gain_db"]
    print(f"section {gain_db} dB off reads {found:.6f} dB against 0.2 dB")
    assert found == pytest.approx(gain_db, abs=1e-4)
    assert (found > 0.2) == (gain_db > 0.2)


# held value and wake error

def test_held_value():
    vcm = 0.6
    settled = [0.69, 0.70, 0.70 + 0.99e-4, 0.70, 0.70]
    assert measure.held_value(settled, vcm) == 0.70
    drifting = [0.69, 0.70, 0.70 + 1.01e-4, 0.70, 0.70]
    with pytest.raises(MeasureError, match="not settled"):
        measure.held_value(drifting, vcm)


def test_held_value_needs_four_samples():
    with pytest.raises(MeasureError, match="four samples"):
        measure.held_value([0.7, 0.7, 0.7], 0.6)
    with pytest.raises(MeasureError, match="not finite"):
        measure.held_value([0.7, 0.7, math.nan, 0.7], 0.6)


def wake_record(group):
    """Sample instants every 250 us with the enable at 1 ms, and values with a group of four after it."""
    times = 1e-6 + 250e-6 * np.arange(12)
    values = np.full(12, 0.7)
    values[2] = 0.2
    index = int(np.flatnonzero(times <= 1e-3 + 500e-6)[-1])
    values[index:index + 4] = group
    return times, values


def test_wake_error_takes_the_worst_of_four_in_either_order():
    forward = measure.wake_error(*wake_record([0.695, 0.699, 0.7, 0.7005]), 0.7, 0.6, 1e-3)
    backward = measure.wake_error(*wake_record([0.7005, 0.7, 0.699, 0.695]), 0.7, 0.6, 1e-3)
    print(f"wake error {forward:.3f} % and {backward:.3f} %")
    assert forward == pytest.approx(5.0) and backward == pytest.approx(5.0)


@pytest.mark.parametrize("held, vcm, group", [
    (0.7, 0.6, [0.7, 0.7008, 0.6997, 0.7]),
    (0.7, 0.6, [0.7, 0.6992, 0.7003, 0.7]),
    (0.5, 0.6, [0.5, 0.5008, 0.4997, 0.5]),
    (0.5, 0.6, [0.5, 0.4992, 0.5003, 0.5]),
], ids=["above the held value, held above vcm", "below the held value, held above vcm",
        "above the held value, held below vcm", "below the held value, held below vcm"])
def test_wake_error_takes_the_worst_side_in_both_orders(held, vcm, group):
    forward = measure.wake_error(*wake_record(group), held, vcm, 1e-3)
    backward = measure.wake_error(*wake_record(group[::-1]), held, vcm, 1e-3)
    print(f"held {held} V, vcm {vcm} V: wake error {forward:.6f} % and {backward:.6f} %")
    assert forward == pytest.approx(0.8, rel=1e-9) and backward == pytest.approx(0.8, rel=1e-9)


def test_wake_error_needs_a_held_value_away_from_vcm():
    with pytest.raises(MeasureError, match="equals vcm"):
        measure.wake_error(*wake_record([0.6, 0.6, 0.6, 0.6]), 0.6, 0.6, 1e-3)


def test_wake_error_needs_a_sample_in_the_window():
    times = np.array([0.0, 0.9e-3, 1.6e-3, 1.7e-3, 1.8e-3, 1.9e-3])
    with pytest.raises(MeasureError, match="no sample"):
        measure.wake_error(times, np.full(6, 0.7), 0.7, 0.6, 1e-3)


def test_wake_error_needs_three_samples_after():
    times, values = wake_record([0.7, 0.7, 0.7, 0.7])
    assert measure.wake_error(times[:-3], values[:-3], 0.7, 0.6, 1e-3) == 0.0
    with pytest.raises(MeasureError, match="three are needed"):
        measure.wake_error(times[:-4], values[:-4], 0.7, 0.6, 1e-3)


def test_worst_in_either_order():
    assert measure.worst([0.2, 1.5, 0.7]) == 1.5
    assert measure.worst([0.7, 1.5, 0.2][::-1]) == 1.5
    with pytest.raises(MeasureError):
        measure.worst([])


@pytest.mark.parametrize("values", [[1.5, 0.2, 0.7], [0.2, 0.7, 1.5], [0.7, 1.5, 0.2], [0.2, 1.5, 0.7]],
                         ids=["first", "last", "middle", "middle, other order"])
def test_worst_wherever_it_stands(values):
    assert measure.worst(values) == 1.5
    assert measure.worst([-value for value in values]) == -0.2


@pytest.mark.parametrize("values", [[math.nan, 0.2, 0.7], [0.2, math.nan, 0.7], [0.2, 0.7, math.nan]],
                         ids=["first", "middle", "last"])
def test_worst_of_a_run_without_figure_fails(values):
    with pytest.raises(MeasureError, match="nan"):
        measure.worst(values)


# sampling

def test_samples_land_late_in_phase_one():
    period, start, end = 250e-6, 10e-6, 120e-6
    time = np.sort(np.random.default_rng(1).uniform(0.0, 2.03e-3, 300))
    time[0] = 0.0
    ramp = 3.0 * time + 0.2
    values = measure.sample(time, ramp, period, start, end)
    instants = measure.sample_instants(period, start, end, 0, values.size)
    offset = instants - period * np.arange(values.size)
    print(f"{values.size} samples, instants at {offset[0] * 1e6:.3f} us into each period")
    assert values.size == 8
    assert np.all((offset > end - 0.02 * (end - start)) & (offset < end))
    assert values == pytest.approx(3.0 * instants + 0.2, rel=1e-12)
    assert measure.sample(time, ramp, period, start, end, first=2, count=3) == pytest.approx(values[2:5], rel=1e-12)


def test_sampling_a_short_record_fails():
    time = np.linspace(0.0, 1e-3, 50)
    with pytest.raises(MeasureError, match="of 6 samples"):
        measure.sample(time, time, 250e-6, 10e-6, 120e-6, count=6)


@pytest.mark.parametrize("case", ["two dimensions", "unequal lengths", "one point", "zero period",
                                  "negative period", "phase 1 backwards"])
def test_sampling_a_garbled_record_fails(case):
    time = np.linspace(0.0, 1e-3, 50)
    values, clock = time.copy(), [250e-6, 10e-6, 120e-6]
    if case == "two dimensions":
        time, values = time.reshape(5, 10), values.reshape(5, 10)
    elif case == "unequal lengths":
        values = values[:-1]
    elif case == "one point":
        time, values = time[:1], values[:1]
    elif case == "zero period":
        clock[0] = 0.0
    elif case == "negative period":
        clock[0] = -250e-6
    else:
        clock[1:] = [120e-6, 10e-6]
    with pytest.raises(MeasureError, match="cannot be sampled|not positive|not after its start") as error:
        measure.sample(time, values, *clock)
    print(f"{case}: {error.value}")


# output files

def test_outputs_need_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        make_outputs(tmp_path)


@pytest.mark.parametrize("name", RC_FILES)
def test_read_output(outputs, name):
    time, signals = measure.read_output(outputs[name])
    reference_time, reference = measure.read_output(outputs["rc_binary.raw"])
    print(f"{name}: {time.size} points, signals {', '.join(signals)}")
    labels = ["col1", "col2"] if name in ("rc_wrdata.txt", "rc_wrdata_single.txt") else ["v(in)", "v(out)"]
    assert list(signals) == labels
    assert time == pytest.approx(reference_time, rel=1e-8, abs=1e-15)
    for label, values in zip(labels, (reference["v(in)"], reference["v(out)"])):
        assert signals[label] == pytest.approx(values, rel=1e-8, abs=1e-12)

    # check the RC step itself
    late = time > 20e-6
    expected = 1.0 - np.exp(-(time[late] - 10.5e-6) / 100e-6)
    assert signals[labels[1]][late] == pytest.approx(expected, abs=2e-3)


def garble(text):
    """The text with one number in the middle replaced by a word."""
    lines = text.splitlines(keepends=True)
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e-0", "x-0", 1).replace("e+0", "x+0", 1)
    return "".join(lines)


@pytest.mark.parametrize("case, says", [
    ("complex plot", "complex data"),
    ("variable named twice", "appears twice"),
    ("second binary plot", "another plot"),
    ("second ascii plot", "another plot"),
])
def test_a_raw_file_out_of_reach_fails(outputs, tmp_path, case, says):
    path = tmp_path / "bad.raw"
    ascii_raw = outputs["rc_ascii.raw"].read_text()
    if case == "complex plot":
        path.write_bytes(outputs["rc_ac.raw"].read_bytes())
    elif case == "variable named twice":
        assert ascii_raw.count("\tv(out)\t") == 1
        path.write_text(ascii_raw.replace("\tv(out)\t", "\tv(in)\t"))
    elif case == "second binary plot":
        path.write_bytes(outputs["rc_two_plots.raw"].read_bytes())
    else:
        path.write_text(ascii_raw + ascii_raw)
    with pytest.raises(MeasureError, match=says) as error:
        measure.read_output(path)
    print(f"{case}: {error.value}")


@pytest.mark.parametrize("case", ["missing", "empty", "garbled ascii raw", "garbled wrdata",
                                  "truncated binary raw", "truncated ascii raw", "time going back"])
def test_a_bad_output_file_fails(outputs, tmp_path, case):
    path = tmp_path / "bad.out"
    ascii_raw = outputs["rc_ascii.raw"].read_text()
    wrdata = outputs["rc_wrdata_named.txt"].read_text()
    if case == "empty":
        path.write_text("")
    elif case == "garbled ascii raw":
        path.write_text(garble(ascii_raw))
    elif case == "garbled wrdata":
        path.write_text(garble(wrdata))
    elif case == "truncated binary raw":
        path.write_bytes(outputs["rc_binary.raw"].read_bytes()[:-100])
    elif case == "truncated ascii raw":
        path.write_text(ascii_raw[:len(ascii_raw) * 2 // 3])
    elif case == "time going back":
        lines = wrdata.splitlines(keepends=True)
        lines[30], lines[31] = lines[31], lines[30]
        path.write_text("".join(lines))
    with pytest.raises(MeasureError, match="bad.out") as error:
        measure.read_output(path)
    print(f"{case}: {error.value}")


# command line

def write_staircase(path, periods=160, step=20):
    """A wrdata file of the clean biquad held over each 250 us period, as an SC output would be."""
    y, u = step_record(*biquad(), periods, step)
    edges = np.arange(periods) * 250e-6
    time = np.repeat(edges, 2) + np.tile([0.0, 249e-6], periods)
    rows = np.column_stack([time, np.repeat(u, 2), np.repeat(y, 2)])
    path.write_text(" time v(in) v(out)\n" + "".join(f" {t:.9e} {v:.9e} {w:.9e}\n" for t, v, w in rows))


def figures_printed(text):
    """Name and value of each 'name = value' line."""
    return dict((name, float(value)) for name, _, value in (line.partition(" = ") for line in text.splitlines()))


def test_command_line_response(tmp_path, capsys):
    path = tmp_path / "staircase.txt"
    write_staircase(path)
    b, a = biquad()
    code = measure.main(["response", str(path), "--period", "250e-6", "--phase1", "0", "125e-6", "--fs", "4000",
                         "--output", "v(out)", "--input", "v(in)", "--b", *map(str, b), "--a", *map(str, a)])
    printed = capsys.readouterr().out
    print(printed)
    figures = figures_printed(printed)
    assert code == 0
    assert figures["f0_hz"] == pytest.approx(F0, rel=1e-4)
    assert figures["model_dev_db"] < 1e-3
    assert figures["fit_residual_uv"] < 1e-3 * residual_bound()


def write_record(path, u, y):
    """A wrdata file of v(in) and v(out) held over each 250 us period."""
    edges = np.arange(u.size) * 250e-6
    time = np.repeat(edges, 2) + np.tile([0.0, 249e-6], u.size)
    rows = np.column_stack([time, np.repeat(u, 2), np.repeat(y, 2)])
    path.write_text(" time v(in) v(out)\n" + "".join(f" {t:.9e} {v:.9e} {w:.9e}\n" for t, v, w in rows))


def test_command_line_response_of_white_noise(tmp_path, capsys):
    _, u = step_record(*biquad())
    path = tmp_path / "noise.txt"
    write_record(path, u, np.random.default_rng(7).normal(0.0, 50e-3, u.size))
    code = measure.main(["response", str(path), "--period", "250e-6", "--phase1", "0", "125e-6"])
    printed = capsys.readouterr().out
    print(printed)
    figures = figures_printed(printed)
    assert code == 0
    assert set(figures) == {"f0_hz", "q", "dc_gain_db", "fit_residual_uv"}
    assert figures["fit_residual_uv"] > 100 * residual_bound()


def test_command_line_response_of_an_unstable_record(tmp_path, capsys):
    a1, a2 = -2 * 1.02 * math.cos(0.05), 1.02 ** 2
    y, u = step_record([0.01, 0.0, 0.0], [1.0, a1, a2])
    path = tmp_path / "unstable.txt"
    write_record(path, u, y)
    code = measure.main(["response", str(path), "--period", "250e-6", "--phase1", "0", "125e-6"])
    printed = capsys.readouterr().out
    print(printed)
    figures = figures_printed(printed)
    assert code == 0
    assert figures["q"] < 0
    assert all(math.isfinite(figures[name]) for name in ("f0_hz", "dc_gain_db", "fit_residual_uv"))


def test_command_line_wake(tmp_path, capsys):
    # The samples of periods 121 to 124 (30.374 ms to 31.124 ms) are the last in 500 us after
    # the enable at 30 ms and the three after it. Their worst, 1.8 mV above a held 0.45 V with
    # VCM at 0.6 V, is 1.2 % of the swing; periods 120 and 125 lie outside and are far off.
    levels = np.full(160, 0.45)
    levels[120:126] = [0.40, 0.45, 0.4518, 0.4495, 0.45, 0.50]
    edges = np.arange(levels.size) * 250e-6
    time = np.repeat(edges, 2) + np.tile([0.0, 249e-6], levels.size)
    path = tmp_path / "held.txt"
    path.write_text(" time v(out)\n" + "".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(time, np.repeat(levels, 2))))
    code = measure.main(["wake", str(path), "--period", "250e-6", "--phase1", "0", "125e-6",
                         "--vcm", "0.6", "--enable", "30e-3", "--held", "0.45"])
    printed = capsys.readouterr().out
    print(printed)
    assert code == 0
    assert printed == "wake_error_pct = 1.2\n"


def test_command_line_fails_on_a_missing_signal(tmp_path, capsys):
    path = tmp_path / "staircase.txt"
    write_staircase(path)
    code = measure.main(["wake", str(path), "--period", "250e-6", "--phase1", "0", "125e-6", "--output", "v(x)",
                         "--vcm", "0.6", "--enable", "1e-3", "--held", "0.7"])
    message = capsys.readouterr().err
    print(message)
    assert code == 1 and "no signal v(x)" in message
