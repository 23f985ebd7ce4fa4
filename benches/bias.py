"""Start-up, READY and supply figures of the bias bench"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quagen.measure import MeasureError, read_output  # noqa: E402

# Times of benches/bias.sp, in seconds
RAMP_END = 10e-6
RUN_B = 20e-6
SLEEP_A = 300e-6
WAKE_A = 700e-6
END = 1000e-6

BAND = 0.01
FINAL_SPAN = 20e-6
SLEEP_SPAN = (500e-6, 700e-6)
RUNNING_SPAN = (250e-6, 300e-6)


def window(time, start, end):
    chosen = (time >= start) & (time <= end)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError(f"the record has no points from {start * 1e6:g} to {end * 1e6:g} us")
    return chosen


def mean(time, values, start, end):
    """Time average of a signal from start to end."""
    chosen = window(time, start, end)
    span = time[chosen][-1] - time[chosen][0]
    if span <= 0:
        raise MeasureError(f"no time passes from {start * 1e6:g} to {end * 1e6:g} us")
    return float(np.trapezoid(values[chosen], time[chosen]) / span)


def final(time, values, end):
    """The settled value: the mean over the last 20 us before end, which must not be zero."""
    value = mean(time, values, end - FINAL_SPAN, end)
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"the final value before {end * 1e6:g} us is {value:.3g}, no current flows")
    return value


def settle_time(time, values, start, end, band=BAND):
    """Time from start until the signal stays within band of its final value up to end, in us.

    The instant is interpolated between the last point outside the band and the next one. A signal
    that is inside the band at start counts as settled at once.
    """
    target = final(time, values, end)
    chosen = window(time, start, end)
    t, error = time[chosen], np.abs(values[chosen] / target - 1.0)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == t.size - 1:
        return (t[-1] - start) * 1e6
    # cross the band edge between the last point outside and the first inside
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return (t[last] + fraction * (t[last + 1] - t[last]) - start) * 1e6


def rise(time, values, level, start, end):
    """First instant after start where the signal crosses level going up, in s.

    It must then stay above level until end, so that a glitch or a READY that falls again is no
    rise; a signal that never rises is an error.
    """
    chosen = window(time, start, end)
    t, v = time[chosen], values[chosen]
    above = np.nonzero(v > level)[0]
    if above.size == 0:
        raise MeasureError(f"the signal never rises above {level:.3g} V between {start * 1e6:g} and {end * 1e6:g} us")
    first = int(above[0])
    if first == 0:
        raise MeasureError(f"the signal is already above {level:.3g} V at {start * 1e6:g} us")
    below = np.nonzero(v[first:] <= level)[0]
    if below.size:
        raise MeasureError(f"the signal rose at {t[first] * 1e6:.2f} us and fell again at "
                           f"{t[first + int(below[0])] * 1e6:.2f} us")
    fraction = (level - v[first - 1]) / (v[first] - v[first - 1])
    return float(t[first - 1] + fraction * (t[first] - t[first - 1]))


def error_at(time, values, instant, end):
    """Distance in percent of a signal from its final value at one instant."""
    return abs(float(np.interp(instant, time, values)) / final(time, values, end) - 1.0) * 100.0


def signal(signals, name):
    if name not in signals:
        raise MeasureError(f"the record has no signal {name} (holds {', '.join(sorted(signals))})")
    return signals[name]


def figures(time, signals):
    """Every figure of the bench, as (name, value) pairs; a name may appear several times."""
    vdd = signal(signals, "vdd")
    level = final(time, vdd, END) / 2
    found = []

    # start with RUN high (copy a), from 0 V, up to the sleep
    outputs_a = [signal(signals, name) for name in ("ib1a", "ib2a")]
    loads_a = [signal(signals, name) for name in ("ota1a", "ota2a")]
    start_high = max(settle_time(time, values, 0.0, SLEEP_A) for values in outputs_a)
    ready_high = rise(time, signal(signals, "readya"), level, 0.0, SLEEP_A)
    error_high = max(error_at(time, values, ready_high, SLEEP_A) for values in outputs_a + loads_a)

    # wake of copy a
    ready_wake = rise(time, signal(signals, "readya"), level, WAKE_A, END)
    error_wake = max(error_at(time, values, ready_wake, END) for values in outputs_a + loads_a)
    settle_wake = max(settle_time(time, values, WAKE_A, END) for values in outputs_a)

    # start from the power-up ramp with RUN low, RUN rising later (copy b)
    outputs_b = [signal(signals, name) for name in ("ib1b", "ib2b")]
    loads_b = [signal(signals, name) for name in ("ota1b", "ota2b")]
    start_ramp = max(settle_time(time, values, RUN_B, END) for values in outputs_b)
    ready_ramp = rise(time, signal(signals, "readyb"), level, RUN_B, END)
    error_ramp = max(error_at(time, values, ready_ramp, END) for values in outputs_b + loads_b)

    # output currents, settled, and the supply of copy a
    for values in outputs_a + outputs_b:
        found.append(("ib_na", final(time, values, END) * 1e9))
    found += [("ib1_na", final(time, outputs_a[0], END) * 1e9), ("ib2_na", final(time, outputs_a[1], END) * 1e9)]
    found += [("startup_us", start_high), ("startup_us", start_ramp),
              ("startup_run_high_us", start_high), ("startup_ramp_us", start_ramp)]
    # The wake delay that READY must fit is counted from RUN rising, so the start with RUN high
    # gives its own figure.
    found += [("ready_us", (ready_wake - WAKE_A) * 1e6), ("ready_us", (ready_ramp - RUN_B) * 1e6),
              ("ready_wake_us", (ready_wake - WAKE_A) * 1e6), ("ready_ramp_us", (ready_ramp - RUN_B) * 1e6),
              ("ready_run_high_us", ready_high * 1e6), ("settle_wake_us", settle_wake)]
    found += [("ready_error_pct", error_wake), ("ready_error_pct", error_ramp), ("ready_error_wake_pct", error_wake),
              ("ready_error_ramp_pct", error_ramp), ("ready_error_run_high_pct", error_high)]
    supply = signal(signals, "idda")
    found += [("idd_ua", mean(time, supply, *RUNNING_SPAN) * 1e6), ("sleep_idd_na", mean(time, supply, *SLEEP_SPAN) * 1e9)]
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 benches/bias.py", description=__doc__)
    parser.add_argument("record", nargs="?", help="the bench's wrdata file, by default $SIGNOFF_DIR/bias.txt")
    options = parser.parse_args(arguments)
    record = options.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bias.txt")
    try:
        time, signals = read_output(record)
        found = figures(time, signals)
    except MeasureError as error:
        print(f"bias: {record}: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
