"""Figures of the section's benches (response, supply, wake, wake_midstep) from their records

Each record is the wrdata table section.txt that a deck of benches/make_section_benches.py writes,
its columns in the order of PROBES there. OUT is sampled in the last 2 % of each whole pulse of
the section's own P1, read from the record.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import make_section_benches as benches  # noqa: E402

from quagen import measure  # noqa: E402
from quagen.filter.zmodel import ZModel, zero_hz  # noqa: E402
from quagen.measure import MeasureError  # noqa: E402

DESIGN = ROOT / "design/sc_biquad.toml"
NAMES = benches.PROBES.lower().split()
START_LIMIT_MV = 1.0
PERIOD_S = benches.PERIOD * 1e-6
US = 1e-6


def read(path):
    """Time and the named signals of a record, by name or by the order of PROBES."""
    time, signals = measure.read_output(path)
    if all(label.startswith("col") for label in signals):
        if len(signals) != len(NAMES):
            raise MeasureError(f"{path}: {len(signals)} unnamed signals, the benches write {len(NAMES)}")
        signals = dict(zip(NAMES, signals.values()))
    missing = [name for name in NAMES if name not in signals]
    if missing:
        raise MeasureError(f"{path}: no signal {', '.join(missing)}")
    return time, signals


def design(path=DESIGN):
    laid_out = tomllib.loads(Path(path).read_text())["laid_out"]
    units = {name: entry["realised_units"] for name, entry in laid_out["capacitor"].items()}
    return laid_out, ZModel(units, 1.0 / PERIOD_S, laid_out["vcm_v"])


def start_error_mv(time, signals, vdd, model):
    """The largest difference at t = 0 between a probed node and the value the deck sets it to."""
    if time[0] != 0:
        raise MeasureError(f"the record starts at {time[0]:.6g} s, not at 0")
    expected = benches.start_values(model, float(signals["v(in)"][0]), vdd)
    return max(abs(float(signals[name][0]) - value) for name, value in expected.items()) * 1e3


def checked_start(path, time, signals, vdd, model):
    """start_error_mv of a record, which fails over START_LIMIT_MV: the run did not hold its start."""
    error = start_error_mv(time, signals, vdd, model)
    if error > START_LIMIT_MV:
        worst = benches.start_values(model, float(signals["v(in)"][0]), vdd)
        name = max(worst, key=lambda node: abs(float(signals[node][0]) - worst[node]))
        raise MeasureError(f"{path}: start_error_mv = {error:.4g}, over {START_LIMIT_MV:g} mV, worst at {name} "
                           f"({float(signals[name][0]):.6g} V against {worst[name]:.6g} V)")
    return error


def phase1_samples(time, signals, vdd, name="v(out)"):
    return measure.sample_phase(time, signals[name], signals["v(xdut.p1)"], vdd / 2)


def gain_db(b, a, frequency, fs):
    _, response = signal.freqz(b, a, [frequency], fs=fs)
    return 20 * math.log10(abs(response[0]))


def response_figures(path, vdd, design_path=DESIGN, skip=1, dc_paths=None):
    """f0, Q, notch and gains at 40 and 50 Hz of the fit to the step record against the design values,
    and the DC gain from the two runs held at the z model's DC states (dc_paths: high, low)."""
    laid_out, model = design(design_path)
    time, signals = read(path)
    start = checked_start(path, time, signals, vdd, model)
    instants, out = phase1_samples(time, signals, vdd)
    _, vin = phase1_samples(time, signals, vdd, "v(in)")
    # the first sample follows the start's first phi1; the fit starts at the one after it
    out, vin = out[skip:], vin[skip:]
    fs = 1.0 / PERIOD_S
    fit = measure.fit_biquad(out, vin, fs)
    b = [fit["b0"], fit["b1"], fit["b2"]]
    a = [1.0, fit["a1"], fit["a2"]]
    design_b, design_a = laid_out["design_b"], laid_out["design_a"]
    figures = {
        "samples": len(out),
        "f0_error_pct": 100 * (fit["f0_hz"] / laid_out["design_f0_hz"] - 1),
        "q_error_pct": 100 * (fit["q"] / laid_out["design_q"] - 1),
        "dc_gain_db": fit["dc_gain_db"],
        "step_dc_gain_db": fit["dc_gain_db"],
        "notch_error_pct": 100 * (zero_hz(b, fs) / laid_out["design_zero_hz"] - 1),
        "gain40_error_db": gain_db(b, a, 40.0, fs) - gain_db(design_b, design_a, 40.0, fs),
        "gain50_error_db": gain_db(b, a, 50.0, fs) - gain_db(design_b, design_a, 50.0, fs),
        "model_dev_db": measure.model_dev_db(fit, model.b, model.a, fs),
        "fit_residual_uv": fit["output_rms"] * 1e6,
        "f0_hz": fit["f0_hz"],
        "q": fit["q"],
        "start_error_mv": start,
    }
    if dc_paths is None:
        return figures

    # DC gain from the held runs, with the step record's poles
    levels = []
    for dc_path in dc_paths:
        dc_time, dc_signals = read(dc_path)
        figures["start_error_mv"] = max(figures["start_error_mv"], checked_start(dc_path, dc_time, dc_signals, vdd, model))
        _, dc_out = phase1_samples(dc_time, dc_signals, vdd)
        _, dc_in = phase1_samples(dc_time, dc_signals, vdd, "v(in)")
        levels.append((dc_out[skip:], float(np.mean(dc_in[skip:]))))
    (high, vin_high), (low, vin_low) = levels
    gain = measure.dc_gain_of_runs(high, low, vin_high, vin_low, fit["a1"], fit["a2"])
    figures["dc_gain"] = gain
    figures["dc_gain_db"] = 20 * math.log10(abs(gain)) if gain else -math.inf
    return figures


def supply_figures(path, vdd):
    """Mean VDD current over the running and the asleep windows of the supply deck."""
    _, model = design()
    time, signals = read(path)
    figures = {"start_error_mv": checked_start(path, time, signals, vdd, model)}
    current = -signals["i(vdd)"]
    windows = {"idd_ua": (benches.start(1 + benches.SUPPLY_SETTLE),
                          benches.start(1 + benches.SUPPLY_SETTLE + benches.SUPPLY_COUNT), 1e6),
               "sleep_idd_na": (benches.start(1 + benches.SUPPLY_SETTLE + benches.SUPPLY_COUNT + benches.SUPPLY_ENTRY),
                                benches.start(1 + benches.SUPPLY_SETTLE + 2 * benches.SUPPLY_COUNT
                                              + benches.SUPPLY_ENTRY), 1e9)}
    for name, (start, end, scale) in windows.items():
        start, end = start * US, end * US
        if time[0] > start or time[-1] < end:
            raise MeasureError(f"{path}: record {time[0]:.6g} .. {time[-1]:.6g} s does not cover {start:.6g} .. {end:.6g} s")
        # the mean of the current over the window, by the trapezoid on the solver's own points
        inside = (time > start) & (time < end)
        t = np.r_[start, time[inside], end]
        i = np.interp(t, time, current)
        figures[name] = float(np.trapezoid(i, t) / (end - start) * scale)
    return figures


def en_edges(time, signals, vdd):
    high = signals["v(en)"] > vdd / 2
    falls = time[1:][(~high[1:]) & high[:-1]]
    rises = time[1:][high[1:] & (~high[:-1])]
    if falls.size != 1 or rises.size != 1:
        raise MeasureError(f"EN falls {falls.size} times and rises {rises.size} times; the wake decks have one sleep")
    return float(falls[0]), float(rises[0])


def wake_figures(path, vdd, vcm):
    """Wake error of one run: v_held the last sample before EN falls, the window after EN rises."""
    _, model = design()
    time, signals = read(path)
    start = checked_start(path, time, signals, vdd, model)
    fall, rise = en_edges(time, signals, vdd)
    instants, out = phase1_samples(time, signals, vdd)
    before = np.flatnonzero(instants < fall)
    if not before.size:
        raise MeasureError(f"{path}: no phi1 sample before EN falls at {fall:.6g} s")
    v_held = float(out[before[-1]])
    error = measure.wake_error(instants, out, v_held, vcm, rise, benches.WAKE_WINDOW * US)
    after = instants[instants > rise]
    return {"wake_error_pct": error, "v_held_v": v_held, "first_sample_us": (after[0] - rise) / US,
            "start_error_mv": start}


def midstep_figures(path, vdd, design_path=DESIGN):
    """Samples after wake against the z model run on the sampled input, one step per phi1 sample.

    Between two phi1 samples the section has exactly one phi2, asleep or not, so the z model
    steps once for each sample; a record with another count of phi2 pulses fails.
    """
    laid_out, model = design(design_path)
    vcm = laid_out["vcm_v"]
    time, signals = read(path)
    start = checked_start(path, time, signals, vdd, model)
    fall, rise = en_edges(time, signals, vdd)
    instants, out = phase1_samples(time, signals, vdd)
    _, vin = phase1_samples(time, signals, vdd, "v(in)")
    phase2 = measure.phase_pulses(time, signals["v(xdut.p2s)"], vdd / 2)
    for first, second in zip(instants[:-1], instants[1:]):
        count = int(np.sum((phase2[:, 0] > first) & (phase2[:, 1] < second)))
        if count != 1:
            raise MeasureError(f"{path}: {count} phi2 pulses between the phi1 samples at {first:.6g} and {second:.6g} s")
    reference = model.response(vin)
    awake = instants > rise
    if not np.any(awake):
        raise MeasureError(f"{path}: no phi1 sample after EN rises at {rise:.6g} s")
    distance = np.abs(reference[awake] - vcm)
    errors = np.abs(out[awake] - reference[awake]) / distance * 100
    before = instants < fall
    return {"midstep_error_pct": float(np.max(errors)),
            "offset_before_mv": float(np.mean(out[before][-4:] - reference[before][-4:]) * 1e3),
            "start_error_mv": start}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["response", "supply", "wake", "midstep"])
    parser.add_argument("records", nargs="+", type=Path,
                        help="response: the step record, then the high and low DC runs; wake: any number of runs")
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(arguments)
    laid_out, _ = design()
    try:
        if options.bench == "wake":
            runs = [wake_figures(path, options.vdd, laid_out["vcm_v"]) for path in options.records]
            for path, figures in zip(options.records, runs):
                print(f"# {path}: " + ", ".join(f"{name} = {value:.6g}" for name, value in figures.items()))
            figures = {"wake_error_pct": measure.worst([run["wake_error_pct"] for run in runs]),
                       "start_error_mv": measure.worst([run["start_error_mv"] for run in runs])}
        else:
            counts = {"response": 3, "supply": 1, "midstep": 1}
            if len(options.records) != counts[options.bench]:
                raise MeasureError(f"{options.bench} reads {counts[options.bench]} records, got {len(options.records)}")
            read_figures = {"response": lambda path: response_figures(path, options.vdd, dc_paths=options.records[1:]),
                            "supply": lambda path: supply_figures(path, options.vdd),
                            "midstep": lambda path: midstep_figures(path, options.vdd)}[options.bench]
            figures = read_figures(options.records[0])
    except (MeasureError, OSError) as error:
        print(f"section: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
