"""Capacitor ratios, unit counts and kT/C noise of the laid-out section"""

import math
from dataclasses import dataclass

import numpy as np
import sympy
from scipy import signal

from quagen import kit
from quagen.filter import DesignError, network
from quagen.measure import f0_q

# bounds of the realised section against its design
RATIO_LIMIT_PCT = 0.5
F0_LIMIT_PCT = 0.3
ZERO_LIMIT_PCT = 1.0
SMALLEST_UNITS = 2

# The switched capacitors' kT/C noise may take a quarter of the noise power that the stretch
# row allows (100 uV rms), which leaves 87 uV rms for both OTAs.
NOISE_SHARE = 0.25
NOISE_LIMIT_UV = 100.0
NOISE_BAND_HZ = (0.5, 100.0)
TEMPERATURE_K = 300.15
BOLTZMANN = 1.380649e-23

# Capacitor mismatch may move f0 by a quarter of its 2 % row at 3 sigma.
F0_MISMATCH_3SIGMA_PCT = 0.5

UNIT_SIDES_UM = [side / 2 for side in range(8, 25)]
GRID_UM = 0.005
# A rectangle's sides are whole multiples of two grid steps, so that centred on a grid point its
# edges stay on the grid and the array can put its centroid exactly on the centre.
RECTANGLE_GRID_UM = 2 * GRID_UM

# chosen freely: OTA2's integrator, OTA1's integrator and the coupling capacitor that scales V1
FREE = ("CA", "CB", "C2")
SEARCH_UNITS = range(2, 401)


@dataclass
class Capacitor:
    """One capacitor: whole units plus at most one rectangle of 1 to 2 units, edge-matched."""

    name: str
    units: float
    whole: int
    rectangle: tuple = None

    def realised(self, unit_side):
        value = self.whole
        if self.rectangle:
            value += mim_value(*self.rectangle) / mim_value(unit_side, unit_side)
        return value

    def error_pct(self, unit_side):
        return (self.realised(unit_side) / self.units - 1) * 100


def mim_value(width, height):
    mim = kit.mim_capacitor()
    return mim["area"] * width * height + mim["edge"] * 2 * (width + height)


def ratio_formulas(net):
    """Every capacitor not in FREE as a formula of FREE and the target's b0..b2, a1, a2."""
    z, outputs, symbols = network.transfer(net)
    w = sympy.Symbol("w")
    numerator, denominator = sympy.fraction(sympy.together(sympy.diff(outputs["OUT"], symbols["Vin"]).subs(z, 1 / w)))
    n = sympy.Poly(sympy.expand(numerator), w).all_coeffs()[::-1]
    d = sympy.Poly(sympy.expand(denominator), w).all_coeffs()[::-1]
    b = sympy.symbols("b0:3")
    a = sympy.symbols("a0:3")
    equations = [sympy.Eq(n[i], b[i] * d[0]) for i in range(3)] + [sympy.Eq(d[i], a[i] * d[0]) for i in (1, 2)]
    unknowns = [symbols[cap.name] for cap in net.capacitors if cap.name not in FREE]
    found = sympy.solve(equations, unknowns, dict=True)
    if len(found) != 1:
        raise DesignError(f"the section's ratios have {len(found)} solutions, not one")
    arguments = [symbols[name] for name in FREE] + list(b) + [a[1], a[2]]
    return {str(key): sympy.lambdify(arguments, value) for key, value in found[0].items()}


def transfer_functions(net, values):
    """b, a from IN to each amplifier output, and from each virtual ground's charge to OUT."""
    names, functions = _symbolic_transfers(net)
    arguments = [values[name] for name in names]
    result = {}
    for key, (numerator, denominator) in functions.items():
        b = np.array([float(term(*arguments)) for term in numerator])
        a = np.array([float(term(*arguments)) for term in denominator])
        result[key] = (b / a[0], a / a[0])
    return result


_TRANSFERS = {}


def _symbolic_transfers(net):
    """The network's transfer functions once, as coefficient formulas of the capacitor values."""
    key = id(net)
    if key not in _TRANSFERS:
        z, outputs, symbols = network.transfer(net)
        names = [cap.name for cap in net.capacitors]
        arguments = [symbols[name] for name in names]
        w = sympy.Symbol("w")
        expressions = {name: sympy.diff(expression, symbols["Vin"]) for name, expression in outputs.items()}
        for label, symbol in symbols.items():
            if label.startswith("q_") and not label.endswith("_2"):
                expressions[label] = sympy.diff(outputs["OUT"], symbol)
        functions = {}
        for label, expression in expressions.items():
            numerator, denominator = sympy.fraction(sympy.together(sympy.simplify(expression.subs(z, 1 / w))))
            terms = []
            for part in (numerator, denominator):
                coefficients = sympy.Poly(sympy.expand(part), w).all_coeffs()[::-1]
                coefficients += [sympy.Integer(0)] * (3 - len(coefficients))
                terms.append([sympy.lambdify(arguments, value) for value in coefficients])
            functions[label] = terms
        _TRANSFERS[key] = (net, names, functions)
    return _TRANSFERS[key][1:]


def peak_gain(b, a, fs, points=4000):
    _, response = signal.freqz(b, a, np.linspace(0.1, fs / 2, points), fs=fs)
    return float(np.abs(response).max())


def choose_values(net, target_b, target_a, fs):
    """Smallest total of units with every capacitor at SMALLEST_UNITS or more, FREE whole,
    and OTA1's peak gain no higher than OTA2's (dynamic range)."""
    formulas = ratio_formulas(net)
    target = [*target_b, target_a[1], target_a[2]]

    def values_for(ca, cb, c2):
        values = {"CA": ca, "CB": cb, "C2": c2}
        values.update({name: float(formula(ca, cb, c2, *target)) for name, formula in formulas.items()})
        return values

    def large_enough(values):
        return min(values.values()) >= SMALLEST_UNITS

    # every other capacitor grows with CA, so the smallest CA is found by bisection
    best = None
    for cb in SEARCH_UNITS:
        for c2 in range(SMALLEST_UNITS, 21):
            low, high = SEARCH_UNITS[0], SEARCH_UNITS[-1]
            if not large_enough(values_for(high, cb, c2)):
                continue
            while low < high:
                middle = (low + high) // 2
                if large_enough(values_for(middle, cb, c2)):
                    high = middle
                else:
                    low = middle + 1
            values = values_for(low, cb, c2)
            total = sum(values.values())
            if best is not None and total >= best[0]:
                continue
            gains = transfer_functions(net, values)
            if peak_gain(*gains["V1"], fs) > peak_gain(*gains["OUT"], fs) * (1 + 1e-9):
                continue
            best = (total, values)
    if best is None:
        raise DesignError("no unit counts in the search range meet the smallest-capacitor and swing bounds")
    return best[1]


def split(name, units, unit_side):
    """Whole units where the value is within a thousandth of a whole number, else whole units
    and one rectangle of 1 to 2 units whose edge grows with its area as the unit's does."""
    if units < SMALLEST_UNITS - 1e-9:
        raise DesignError(f"{name} is {units:.3f} units, below the smallest capacitor of {SMALLEST_UNITS}")
    if abs(units - round(units)) <= 1e-3 * units:
        return Capacitor(name, units, round(units))
    whole = math.floor(units) - 1
    share = units - whole
    root = math.sqrt(share * share - share)
    ideal = (unit_side * (share + root), unit_side * (share - root))
    target = share * mim_value(unit_side, unit_side)

    # snap both sides to the grid, keeping the pair closest in value
    options = []
    grid = RECTANGLE_GRID_UM
    for long_side in (math.floor(ideal[0] / grid), math.ceil(ideal[0] / grid)):
        for short_side in (math.floor(ideal[1] / grid), math.ceil(ideal[1] / grid)):
            width, height = round(long_side * grid, 3), round(short_side * grid, 3)
            options.append((abs(mim_value(width, height) - target), (width, height)))
    return Capacitor(name, units, whole, min(options)[1])


def kt_c_noise_uv(net, values, unit_farad, fs, band=NOISE_BAND_HZ):
    """Output noise in uV rms over the band from every switched capacitor, by name and in all.

    A four-switch capacitor leaves a charge of variance kT*C on its virtual ground in each of
    its two phases, so 2kTC a period, white over the sampled band.
    """
    gains = transfer_functions(net, values)
    frequency = np.linspace(band[0], band[1], 20000)
    grounds = {amp.ground for amp in net.amplifiers}
    top_groups = {}
    for switch in net.switches:
        if switch.to in grounds:
            top_groups[switch.node] = switch.to
    parts = {}
    for cap in net.switched():
        ground = top_groups.get(cap.top)
        if ground is None:
            raise DesignError(f"switched capacitor {cap.name} reaches no virtual ground")
        b, a = gains[f"q_{ground}"]
        _, response = signal.freqz(b, a, frequency, fs=fs)
        response = response / unit_farad
        variance = 2 * BOLTZMANN * TEMPERATURE_K * values[cap.name] * unit_farad
        power = variance * np.trapezoid(2 * np.abs(response) ** 2 / fs, frequency)
        parts[cap.name] = math.sqrt(power) * 1e6
    return parts, math.sqrt(sum(value ** 2 for value in parts.values()))


def f0_mismatch_3sigma_pct(net, values, unit_side, fs):
    """3-sigma f0 error from independent unit mismatch, by sensitivity to each capacitor."""
    sigma_unit = kit.mim_capacitor()["mismatch"] / unit_side
    base = f0_q(*transfer_functions(net, values)["OUT"][1][1:], fs)[0]
    total = 0.0
    for name, units in values.items():
        nudged = dict(values, **{name: units * 1.001})
        moved = f0_q(*transfer_functions(net, nudged)["OUT"][1][1:], fs)[0]
        sensitivity = (moved / base - 1) / 1e-3
        total += (sensitivity * sigma_unit / math.sqrt(units)) ** 2
    return 300 * math.sqrt(total)


def choose_unit(net, values, fs):
    """Smallest square unit that meets the noise share and the f0 mismatch bound."""
    budget = NOISE_LIMIT_UV * math.sqrt(NOISE_SHARE)
    for side in UNIT_SIDES_UM:
        farad = mim_value(side, side)
        _, noise = kt_c_noise_uv(net, values, farad, fs)
        if noise <= budget and f0_mismatch_3sigma_pct(net, values, side, fs) <= F0_MISMATCH_3SIGMA_PCT:
            return side
    raise DesignError(f"no unit up to {UNIT_SIDES_UM[-1]} um keeps kT/C noise under {budget:.1f} uV rms")


def check_ratios(capacitors, unit_side, limit=RATIO_LIMIT_PCT):
    for cap in capacitors:
        error = cap.error_pct(unit_side)
        if not abs(error) <= limit:
            raise DesignError(f"{cap.name} is realised {error:+.3f} % off its ratio, beyond {limit} %")


def check_figure(label, design, realised, limit):
    error = (realised / design - 1) * 100
    if not abs(error) <= limit:
        raise DesignError(f"realised {label} {realised:.4f} is {error:+.3f} % off its design {design:.4f}, beyond {limit} %")
    return error
