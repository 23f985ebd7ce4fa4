"""Measurements on sampled SC-filter outputs"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal


class MeasureError(ValueError):
    """A record could not be read or does not hold what a measurement needs."""


def read_output(path):
    """Time and named signals from an ngspice binary or ASCII raw file or a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    if not data.strip():
        raise MeasureError(f"{path}: file is empty")

    if data.lstrip().startswith(b"Title:"):
        time, signals = _read_raw(path, data)
    else:
        time, signals = _read_wrdata(path, data)

    # check the record
    if not signals:
        raise MeasureError(f"{path}: holds a scale but no signal")
    for name, values in signals.items():
        if values.shape != time.shape:
            raise MeasureError(f"{path}: {name} has {values.size} points, time has {time.size}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: {name} holds a value that is not finite")
    if not np.all(np.isfinite(time)):
        raise MeasureError(f"{path}: time holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0))
        raise MeasureError(f"{path}: time goes back at point {step + 1} ({time[step]:.6g} s to {time[step + 1]:.6g} s)")
    return time, signals


def _read_raw(path, data):
    """One real plot of a raw file, binary or ASCII."""
    header = {}
    names = []
    position = 0

    # read the header up to the values
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: raw header ends without Values or Binary")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, rest = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _header_count(path, header, "no. variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split() if end >= 0 else []
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable list in the raw header")
                names.append(fields[1].lower())
        elif key in ("values", "binary"):
            break
        elif line.strip():
            header[key] = rest.strip()

    # check the plot kind
    variables = _header_count(path, header, "no. variables")
    points = _header_count(path, header, "no. points")
    if "complex" in header.get("flags", "").lower():
        raise MeasureError(f"{path}: holds complex data, only real (transient) plots can be read")
    if len(names) != variables or variables < 2:
        raise MeasureError(f"{path}: raw header lists {len(names)} variables for {variables}")
    if names[0] != "time":
        raise MeasureError(f"{path}: scale is {names[0]}, not time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a variable name appears twice")
    if points < 1:
        raise MeasureError(f"{path}: raw file holds no points")

    # read the values
    if key == "binary":
        size = variables * points * 8
        if len(data) - position < size:
            raise MeasureError(f"{path}: binary data hold {(len(data) - position) // 8} of "
                               f"{variables * points} values (truncated)")
        table = np.frombuffer(data, dtype="<f8", count=variables * points, offset=position)
        table = table.reshape(points, variables)
        rest = data[position + size:]
    else:
        table, rest = _read_raw_values(path, data[position:], variables, points, data[:position].count(b"\n"))
    if rest.strip():
        found = "another plot" if rest.lstrip().startswith(b"Title:") else "data"
        raise MeasureError(f"{path}: {found} after the first plot, write one plot per file")

    return table[:, 0].copy(), {name: table[:, index].copy() for index, name in enumerate(names) if index}


def _header_count(path, header, key):
    """An integer field of a raw header."""
    try:
        return int(header[key].split()[0])
    except (KeyError, IndexError, ValueError):
        raise MeasureError(f"{path}: raw header has no valid '{key}' line") from None


def _read_raw_values(path, data, variables, points, header_lines):
    """The point table of an ASCII raw file, and whatever text follows it."""
    lines = data.decode("latin-1").splitlines(keepends=True)
    entries = [(number, line.split()) for number, line in enumerate(lines) if line.strip()]
    table = np.empty((points, variables))
    needed = points * variables
    if len(entries) < needed:
        raise MeasureError(f"{path}: ASCII values end after {len(entries) // variables} of {points} points (truncated)")

    # read the point number and each variable of every point
    for entry, (number, fields) in enumerate(entries[:needed]):
        point, variable = divmod(entry, variables)
        if variable == 0:
            if len(fields) != 2 or fields[0] != str(point):
                raise MeasureError(f"{path}: line {header_lines + number + 1} does not start point {point}")
            fields = fields[1:]
        if len(fields) != 1:
            raise MeasureError(f"{path}: line {header_lines + number + 1} holds {len(fields)} values, not one")
        table[point, variable] = _number(path, fields[0], header_lines + number + 1)

    rest = lines[entries[needed - 1][0] + 1:]
    return table, "".join(rest).encode("latin-1")


def _read_wrdata(path, data):
    """A wrdata table, with one or many time columns, with or without a name line."""
    text = data.decode("latin-1")
    rows = []
    names = None

    # read the name line and the rows
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if names is None and not rows and not any(_is_number(field) for field in fields):
            names = [field.lower() for field in fields]
            continue
        if rows and len(fields) != len(rows[0]):
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, not {len(rows[0])}")
        rows.append([_number(path, field, number) for field in fields])
    if not rows:
        raise MeasureError(f"{path}: holds no data rows")
    table = np.array(rows)
    columns = table.shape[1]
    if names is not None and len(names) != columns:
        raise MeasureError(f"{path}: the name line has {len(names)} names for {columns} columns")
    if columns < 2:
        raise MeasureError(f"{path}: holds a single column, no signal")

    # tell a time column per signal from a single one
    # A single-scale table without names whose third column equals time is read as paired.
    if names is not None:
        paired = columns % 2 == 0 and all(name == names[0] for name in names[::2])
    else:
        paired = columns % 2 == 0 and all(np.array_equal(table[:, 0], table[:, column])
                                          for column in range(2, columns, 2))
    if paired:
        if not all(np.array_equal(table[:, 0], table[:, column]) for column in range(2, columns, 2)):
            raise MeasureError(f"{path}: the time columns differ")
        signal_columns = list(range(1, columns, 2))
    else:
        signal_columns = list(range(1, columns))

    # name the signals
    if names is None:
        labels = [f"col{ordinal}" for ordinal in range(1, len(signal_columns) + 1)]
    else:
        labels = [names[column] for column in signal_columns]
    if len(set(labels)) != len(labels):
        raise MeasureError(f"{path}: a signal name appears twice")
    return table[:, 0].copy(), {label: table[:, column].copy() for label, column in zip(labels, signal_columns)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _number(path, text, line):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{path}: line {line} holds {text!r}, not a number") from None


def sample_instants(period, phase1_start, phase1_end, first, count):
    """Sampling instants of periods first .. first + count - 1, in the last 2 % of phase 1."""
    _check_clock(period, phase1_start, phase1_end)
    periods = first + np.arange(count)
    return periods * period + phase1_end - 0.01 * (phase1_end - phase1_start)


def _check_clock(period, phase1_start, phase1_end):
    if not period > 0:
        raise MeasureError(f"clock period {period} is not positive")
    if not phase1_end > phase1_start:
        raise MeasureError(f"phase 1 ends at {phase1_end}, not after its start at {phase1_start}")


def sample(time, values, period, phase1_start, phase1_end, first=0, count=None):
    """One value per clock period, interpolated at the sampling instant of sample_instants."""
    _check_clock(period, phase1_start, phase1_end)
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError(f"record of {values.size} values on {time.size} time points cannot be sampled")

    # find the periods inside the record
    # Two spare periods cover rounding in the estimate, and the filter below drops them.
    offset = phase1_end - 0.01 * (phase1_end - phase1_start)
    estimate = max(0, math.floor((time[-1] - offset) / period) - first + 2)
    instants = sample_instants(period, phase1_start, phase1_end, first, estimate)
    instants = instants[instants <= time[-1]]
    if instants.size and instants[0] < time[0]:
        raise MeasureError(f"record starts at {time[0]:.6g} s, after the instant {instants[0]:.6g} s of period {first}")
    if count is not None:
        if instants.size < count:
            raise MeasureError(f"record ends at {time[-1]:.6g} s, after {instants.size} of {count} "
                               f"samples from period {first}")
        instants = instants[:count]
    if not instants.size:
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before the sampling instant of period {first}")

    return np.interp(instants, time, values)


def phase_pulses(time, phase, threshold):
    """Start and end of every whole pulse of a phase signal above threshold, from its crossings."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.shape != phase.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError(f"phase record of {phase.size} values on {time.size} time points")
    if not np.all(np.isfinite(phase)):
        raise MeasureError("a value of the phase signal is not finite")
    high = phase > threshold
    changes = np.flatnonzero(high[1:] != high[:-1])

    # place each crossing between its two time points
    crossings = []
    for index in changes:
        t0, t1, v0, v1 = time[index], time[index + 1], phase[index], phase[index + 1]
        crossings.append((t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), bool(high[index + 1])))
    rises = [when for when, rising in crossings if rising]
    pulses = []
    for start in rises:
        ends = [when for when, rising in crossings if not rising and when > start]
        if ends:
            pulses.append((start, ends[0]))
    return np.array(pulses, dtype=float).reshape(-1, 2)


def sample_phase(time, values, phase, threshold):
    """One value in the last 2 % of each whole pulse of phase: the instants and the values."""
    pulses = phase_pulses(time, phase, threshold)
    if not pulses.size:
        raise MeasureError("the phase signal has no whole pulse")
    instants = pulses[:, 1] - 0.01 * (pulses[:, 1] - pulses[:, 0])
    return instants, np.interp(instants, np.asarray(time, dtype=float), np.asarray(values, dtype=float))


def f0_q(a1, a2, fs):
    """Pole frequency in Hz and Q of 1 + a1 z^-1 + a2 z^-2, through s = 2 fs (z - 1) / (z + 1)."""
    # map the denominator to s^2 A + s B + C exactly
    k = 2.0 * fs
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        square = np.float64(1.0 - a1 + a2)
        linear = np.float64(2.0 * k * (1.0 - a2))
        constant = np.float64(k * k * (1.0 + a1 + a2))

        # take w0 from the pole product and Q from the pole sum
        # A pole at z = -1 makes the square term vanish and sends w0 to infinity.
        product = constant / square
        w0 = np.sqrt(np.abs(product))
        q = np.sign(square) * np.sqrt(np.abs(constant * square)) / linear
    return float(w0 / (2.0 * np.pi)), float(q)


def fit_biquad(output, input, fs):
    """Biquad with a constant term fitted to a sampled output and input, by output error.

    The residual is that of the output, or of the difference equation when the output-error step
    fails and the equation-error figures are kept (method "equation error").
    """
    y = np.asarray(output, dtype=float)
    u = np.asarray(input, dtype=float)
    if y.shape != u.shape or y.ndim != 1:
        raise MeasureError(f"output has {y.size} samples and input {u.size}, they must match")
    if y.size < 20:
        raise MeasureError(f"fit needs at least 20 samples, got {y.size}")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(u))):
        raise MeasureError("a sample of the output or input is not finite")

    # fit the equation error
    rows = np.column_stack([-y[1:-1], -y[:-2], u[2:], u[1:-1], u[:-2], np.ones(y.size - 2)])
    start, _, rank, _ = np.linalg.lstsq(rows, y[2:], rcond=None)
    if rank < rows.shape[1]:
        raise MeasureError("input does not excite the fit (step it inside the record)")
    equation_rms = float(np.sqrt(np.mean((rows @ start - y[2:]) ** 2)))

    # set the initial states that suit the start best
    # The response is linear in the two states, so a small least-squares gives them.
    with np.errstate(over="ignore", invalid="ignore"):
        forced = _simulate(np.r_[start, 0.0, 0.0], u)
        first_state = _simulate(np.r_[start, 1.0, 0.0], u) - forced
        second_state = _simulate(np.r_[start, 0.0, 1.0], u) - forced
    states = np.zeros(2)
    basis = np.column_stack([first_state, second_state])
    if np.all(np.isfinite(basis)) and np.all(np.isfinite(forced)):
        states = np.linalg.lstsq(basis, y - forced, rcond=None)[0]
    initial = np.r_[start, states]

    # refine by output error, keeping the equation error when that fails
    method = "output error"
    try:
        with np.errstate(over="ignore", invalid="ignore"):
            result = optimize.least_squares(lambda parameters: _simulate(parameters, u) - y, initial,
                                            method="lm", x_scale="jac")
        if result.status <= 0 or not np.all(np.isfinite(result.x)) or not np.all(np.isfinite(result.fun)):
            raise ValueError(result.message)
        parameters = result.x
        rms = float(np.sqrt(np.mean(result.fun ** 2)))
    except (ValueError, FloatingPointError, np.linalg.LinAlgError):
        method = "equation error"
        parameters = initial
        rms = equation_rms

    # collect the figures
    a1, a2, b0, b1, b2, c, y_minus1, y_minus2 = (float(value) for value in parameters)
    f0_hz, q = f0_q(a1, a2, fs)
    denominator = 1.0 + a1 + a2
    numerator = b0 + b1 + b2
    dc_gain = numerator / denominator if denominator != 0 else math.inf
    dc_gain_db = 20.0 * math.log10(abs(dc_gain)) if dc_gain != 0 else -math.inf
    stable = abs(a2) < 1.0 and abs(a1) < 1.0 + a2
    fit = {"a1": a1, "a2": a2, "b0": b0, "b1": b1, "b2": b2, "c": c, "y_minus1": y_minus1, "y_minus2": y_minus2,
           "f0_hz": f0_hz, "q": q, "dc_gain": dc_gain, "dc_gain_db": dc_gain_db, "rms_residual": rms,
           "stable": stable, "method": method}
    fit["output_rms"] = output_residual(fit, y, u)
    return fit


def output_residual(fit, output, input):
    """RMS in V of the output against the fitted equation run on the input from the fit's states.

    A fit whose output runs away gives infinity.
    """
    y = np.asarray(output, dtype=float)
    u = np.asarray(input, dtype=float)
    if y.shape != u.shape or y.ndim != 1:
        raise MeasureError(f"output has {y.size} samples and input {u.size}, they must match")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(u))):
        raise MeasureError("a sample of the output or input is not finite")
    parameters = [fit[name] for name in ("a1", "a2", "b0", "b1", "b2", "c", "y_minus1", "y_minus2")]
    with np.errstate(over="ignore", invalid="ignore"):
        rms = float(np.sqrt(np.mean((_simulate(parameters, u) - y) ** 2)))
    return rms if math.isfinite(rms) else math.inf


def _simulate(parameters, u):
    """Output of the difference equation, the input held at u(0) before the record."""
    a1, a2, b0, b1, b2, c, y_minus1, y_minus2 = parameters
    u_minus1 = np.r_[u[0], u[:-1]]
    u_minus2 = np.r_[u[0], u[0], u[:-2]]
    drive = b0 * u + b1 * u_minus1 + b2 * u_minus2 + c
    state = [-a1 * y_minus1 - a2 * y_minus2, -a2 * y_minus1]
    return signal.lfilter([1.0], [1.0, a1, a2], drive, zi=state)[0]


def settled_level(samples, a1, a2):
    """Final value of a record that is a constant plus a free response of 1 + a1 z^-1 + a2 z^-2."""
    y = np.asarray(samples, dtype=float)
    if y.ndim != 1 or y.size < 4:
        raise MeasureError(f"settled level needs at least four samples, got {y.size}")
    if not np.all(np.isfinite(y)):
        raise MeasureError("settled level: a sample is not finite")
    if not (math.isfinite(a1) and math.isfinite(a2) and abs(a2) < 1.0 and abs(a1) < 1.0 + a2):
        raise MeasureError(f"settled level: the poles of 1 + {a1:.6g} z^-1 + {a2:.6g} z^-2 are not stable")

    # fit the level and the two states
    free = [signal.lfilter([1.0], [1.0, a1, a2], np.zeros(y.size), zi=state)[0] for state in ([1.0, 0.0], [0.0, 1.0])]
    rows = np.column_stack([np.ones(y.size), *free])
    return float(np.linalg.lstsq(rows, y, rcond=None)[0][0])


def dc_gain_of_runs(high, low, vin_high, vin_low, a1, a2):
    """DC gain from the settled levels of two runs, each at a constant input, with the poles given."""
    if np.size(high) != np.size(low):
        raise MeasureError(f"the runs have {np.size(high)} and {np.size(low)} samples, they must match")
    if not (math.isfinite(vin_high) and math.isfinite(vin_low)) or vin_high == vin_low:
        raise MeasureError(f"input levels {vin_high} V and {vin_low} V give no step to refer the gain to")
    return (settled_level(high, a1, a2) - settled_level(low, a1, a2)) / (vin_high - vin_low)


def model_dev_db(fit, b, a, fs, f_low=1.0, f_high=200.0, points=400):
    """Largest magnitude difference in dB between a fit and a model (b, a in z^-1) over f_low .. f_high."""
    if not (0 < f_low < f_high) or points < 2:
        raise MeasureError(f"frequency range {f_low} .. {f_high} Hz with {points} points is not valid")
    frequencies = np.geomspace(f_low, f_high, points)
    _, fitted = signal.freqz([fit["b0"], fit["b1"], fit["b2"]], [1.0, fit["a1"], fit["a2"]], worN=frequencies, fs=fs)
    _, model = signal.freqz(b, a, worN=frequencies, fs=fs)
    with np.errstate(divide="ignore", invalid="ignore"):
        difference = np.abs(20.0 * np.log10(np.abs(fitted)) - 20.0 * np.log10(np.abs(model)))
    if np.any(np.isnan(difference)):
        return math.inf
    return float(np.max(difference))


def held_value(samples, vcm):
    """Last sample, once the last four move by less than 0.1 % of its distance from vcm."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 4:
        raise MeasureError(f"held value needs four samples, got {samples.size}")
    last = samples[-4:]
    if not np.all(np.isfinite(last)):
        raise MeasureError("held value: a sample is not finite")
    spread = float(last.max() - last.min())
    distance = abs(float(last[-1]) - vcm)
    if not spread < 0.001 * distance:
        raise MeasureError(f"held value not settled: the last four samples move by {spread:.4g} V, "
                           f"0.1 % of {distance:.4g} V is allowed")
    return float(last[-1])


def wake_error(times, values, v_held, vcm, t_enable, window=500e-6):
    """Worst deviation in percent from the held value, from the last sample in the window on."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise MeasureError(f"wake error: {values.size} values on {times.size} instants")
    if v_held == vcm:
        raise MeasureError(f"wake error: held value {v_held} V equals vcm, no swing to refer to")

    # find the last sample in the window
    inside = np.flatnonzero(times <= t_enable + window)
    if not inside.size or times[inside[-1]] <= t_enable:
        raise MeasureError(f"wake error: no sample in ({t_enable:.6g} s, {t_enable + window:.6g} s]")
    index = int(inside[-1])
    if index + 3 >= values.size:
        raise MeasureError(f"wake error: {values.size - index - 1} samples follow the window, three are needed")

    # take the worst of it and the three after it
    group = values[index:index + 4]
    return float(np.max(np.abs(group - v_held)) / abs(v_held - vcm) * 100.0)


def worst(values):
    """Worst of the figures of several runs."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("worst of no runs")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a run gave no figure (nan)")
    return max(values)


def _sampled(path, time, signals, name, clock):
    """One signal of a record sampled once per period, errors naming the file and signal."""
    if name.lower() not in signals:
        raise MeasureError(f"{path}: no signal {name} (holds {', '.join(signals)})")
    try:
        return sample(time, signals[name.lower()], *clock)
    except MeasureError as error:
        raise MeasureError(f"{path} {name}: {error}") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m quagen.measure", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("response", "wake"):
        command = commands.add_parser(name)
        command.add_argument("file")
        command.add_argument("--period", type=float, required=True)
        command.add_argument("--phase1", type=float, nargs=2, required=True, metavar=("START", "END"))
        command.add_argument("--output", default="v(out)")
        command.add_argument("--first", type=int, default=0)
    response = commands.choices["response"]
    response.add_argument("--fs", type=float, help="sample rate, 1 / period unless given")
    response.add_argument("--input", default="v(in)")
    response.add_argument("--b", type=float, nargs="+", help="model numerator in z^-1")
    response.add_argument("--a", type=float, nargs="+", help="model denominator in z^-1")
    wake = commands.choices["wake"]
    wake.add_argument("--vcm", type=float, required=True)
    wake.add_argument("--enable", type=float, required=True)
    wake.add_argument("--held", type=float, required=True)
    wake.add_argument("--window", type=float, default=500e-6)
    options = parser.parse_args(arguments)
    if options.command == "response" and (options.b is None) != (options.a is None):
        parser.error("--b and --a go together")
    clock = (options.period, *options.phase1, options.first)

    try:
        time, signals = read_output(options.file)
        output = _sampled(options.file, time, signals, options.output, clock)

        # fit the response
        if options.command == "response":
            source = _sampled(options.file, time, signals, options.input, clock)
            fs = options.fs or 1.0 / options.period
            try:
                fit = fit_biquad(output, source, fs)
            except MeasureError as error:
                raise MeasureError(f"{options.file}: {error}") from None
            figures = {name: fit[name] for name in ("f0_hz", "q", "dc_gain_db")}
            figures["fit_residual_uv"] = fit["output_rms"] * 1e6
            if options.b is not None:
                figures["model_dev_db"] = model_dev_db(fit, options.b, options.a, fs)

        # find the wake error
        else:
            instants = sample_instants(*clock, output.size)
            try:
                error_pct = wake_error(instants, output, options.held, options.vcm, options.enable, options.window)
            except MeasureError as error:
                raise MeasureError(f"{options.file} {options.output}: {error}") from None
            figures = {"wake_error_pct": error_pct}
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
