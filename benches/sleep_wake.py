"""Wake error and droop of the sleep benches"""

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quagen import spice  # noqa: E402
from quagen.filter.zmodel import ZModel  # noqa: E402

DESIGN = ROOT / "design/sc_biquad.toml"
LIMITS = ROOT / "signoff/sc_biquad.limits.toml"
HELD_V = 0.25
PERIOD_S = 250e-6
SLEEPS = {"wake": 40, "droop": 400}
SIGNS = ("high", "low")

# The wake row reads the last sample at or before EN + 500 us and the three after it. The first
# phi1 sample comes at most 450 us after EN, so that group starts at the first or the second
# sample after wake and ends at the fifth at the latest.
WINDOW = 5

# Half of each row is given to leakage, the rest to the OTA's own wake error and injection. The
# node next to OUT gets two thirds of it: it has half the devices of the node one integrator
# away and five times its effect on OUT for each femtocoulomb.
ROW_SHARE = 0.5
WAKE_ROW_PCT = 1.0
DROOP_ROW_MV = 1.0
SHARES = {"X2": 2 / 3, "X1": 1 / 3}
CAP_FACTOR = {None: 1.0, "typ": 1.0, "wcs": 1.1, "bcs": 0.9}
CROSSINGS = (("ff, 85 C, 1.08 V", "ff_cold"), ("ff, 85 C, 1.32 V", "ff_cold"))


class SleepError(ValueError):
    """A sleep bench printed too little, or something that is no figure."""


def section(design_path=DESIGN):
    return section_from(tomllib.loads(Path(design_path).read_text()))


def section_from(design):
    """The laid-out section's entry, its capacitors in units and its z model."""
    laid_out = design["laid_out"]
    units = {name: entry["realised_units"] for name, entry in laid_out["capacitor"].items()}
    model = ZModel(units, 1.0 / PERIOD_S, laid_out["vcm_v"], unit_farad=laid_out["unit_ff"] * 1e-15)
    return laid_out, units, model


def responses(model, window=WINDOW):
    """OUT at the wake samples for one unit of charge (unit capacitance times a volt) lost from X1 or X2.

    A charge drawn out of a virtual ground while asleep is there when the OTA wakes and settles
    the ground back to VCM, before the first phi1, which is what the z model's charge input of
    that ground in the phase before sample 0 gives.
    """
    impulse = np.zeros(window)
    impulse[0] = 1.0
    return {node: signal.lfilter(*model.transfers[f"q_{node}"], impulse) for node in ("X1", "X2")}


def state_gains(units, model, window=WINDOW):
    """OUT at the wake samples for a volt of V1 or of OUT found after the OTAs have woken."""
    found = responses(model, window)
    # A charge q drawn out of X1 leaves V1 higher by q / CA, one out of X2 leaves OUT higher by q / CB.
    return {"V1": units["CA"] * found["X1"], "OUT": units["CB"] * found["X2"]}


def sleep_voltages(laid_out, units, model):
    """Each held node's voltage asleep, for both signs, in both schemes, without plate parasitics."""
    vcm = laid_out["vcm_v"]
    found = {}
    for sign, level in (("high", vcm + HELD_V), ("low", vcm - HELD_V)):
        state = model.dc_state(level)
        x1 = vcm - (state["V1"] - vcm) * units["CA"] / (units["CA"] + units["CK1"])
        x2 = vcm - (state["OUT"] - vcm) * units["CB"] / (units["CB"] + units["CK"])
        found[sign] = {"state": state, "a": {"X1": x1, "X2": x2},
                       "b": {"V1": state["V1"], "OUT": state["OUT"]}}
    return found


def corner_caps(limits_path=LIMITS):
    corners = tomllib.loads(Path(limits_path).read_text())["corner"]
    found = [(corner["name"], corner.get("cap")) for corner in corners]
    caps = dict(found)
    found += [(label, caps[base]) for label, base in CROSSINGS]
    return found


def budget(design_path=DESIGN, limits_path=LIMITS):
    """Charge and current that each held node may lose, at every corner, for both sleeps."""
    laid_out, units, model = section(design_path)
    found = responses(model)
    voltages = sleep_voltages(laid_out, units, model)
    unit_farad = laid_out["unit_ff"] * 1e-15
    allowed_out_v = {"wake": ROW_SHARE * WAKE_ROW_PCT / 100 * HELD_V, "droop": ROW_SHARE * DROOP_ROW_MV * 1e-3}
    partner = {"X1": "V1", "X2": "OUT"}
    rows = []
    for node in ("X1", "X2"):
        # OUT moves by this much for each coulomb lost, at the worst sample of the window
        per_coulomb = float(np.max(np.abs(found[node]))) / unit_farad
        for sign in SIGNS:
            row = {"node": node, "partner": partner[node], "sign": sign, "share": SHARES[node],
                   "out_per_fc_mv": per_coulomb * 1e-15 * 1e3,
                   "voltage_a": voltages[sign]["a"][node], "voltage_b": voltages[sign]["b"][partner[node]],
                   "worst_sample": int(np.argmax(np.abs(found[node]))), "corners": {}}
            for name, cap in corner_caps(limits_path):
                factor = CAP_FACTOR[cap]
                figures = {}
                for kind, periods in SLEEPS.items():
                    charge = SHARES[node] * allowed_out_v[kind] / (per_coulomb / factor)
                    figures[kind] = {"fc": charge * 1e15, "pa": charge / (periods * PERIOD_S) * 1e12}
                row["corners"][name] = figures
            rows.append(row)
    return rows


def read_figures(path):
    """The figures that a sleep deck printed, each needed one present exactly once."""
    path = Path(path)
    if not path.is_file():
        raise SleepError(f"{path}: no such file")
    try:
        return spice.figures(path.read_text(errors="replace"))
    except spice.SpiceError as error:
        raise SleepError(f"{path}: {error}") from None


def wake_figures(figures, units, model, window=WINDOW):
    """Wake error (40 periods) and droop (400 periods) from V1 and OUT found after the static wake."""
    gains = state_gains(units, model, window)
    result = {}
    for kind, periods in SLEEPS.items():
        worst = {"total": 0.0, "V1": 0.0, "OUT": 0.0}
        for sign in SIGNS:
            names = {part: f"{part.lower()}_wake_{sign}_{periods}_mv" for part in ("V1", "OUT")}
            held_name = f"held_{sign}_{periods}_mv"
            missing = [name for name in [*names.values(), held_name] if name not in figures]
            if missing:
                raise SleepError(f"the deck printed no {', '.join(missing)}")
            held = abs(figures[held_name])
            if not held > 0:
                raise SleepError(f"{held_name} is {figures[held_name]}, no distance from VCM to refer to")
            parts = {part: figures[name] * gains[part] for part, name in names.items()}
            total = parts["V1"] + parts["OUT"]
            scale = 100.0 / held if kind == "wake" else 1.0
            worst["total"] = max(worst["total"], float(np.max(np.abs(total))) * scale)
            for part in ("V1", "OUT"):
                worst[part] = max(worst[part], float(np.max(np.abs(parts[part]))) * scale)
        unit = "pct" if kind == "wake" else "mv"
        result[f"{kind}_{unit}"] = worst["total"]
        result[f"{kind}_from_v1_{unit}"] = worst["V1"]
        result[f"{kind}_from_out_{unit}"] = worst["OUT"]
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 benches/sleep_wake.py", description=__doc__)
    parser.add_argument("log", nargs="?", help="output of the deck, by default $SIGNOFF_DIR/run.log")
    parser.add_argument("--design", default=str(DESIGN))
    options = parser.parse_args(arguments)
    log = options.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        _, units, model = section(options.design)
        found = wake_figures(read_figures(log), units, model)
    except (SleepError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"sleep_wake: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not math.isfinite(value):
            print(f"sleep_wake: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
