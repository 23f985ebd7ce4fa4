"""Cauer response of the ECG filter and its biquad sections"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

from quagen.filter import DesignError

# scipy's ellip lands about 1e-5 dB off its nominal ripple and attenuation, so the prototype
# is drawn this far inside both, and the cascade still meets the mask when freqz reads it.
RIPPLE_MARGIN_DB = 1e-4
ATTENUATION_MARGIN_DB = 1e-3

KEYS = {
    "filter": {"passband_edge_hz": float, "passband_ripple_db": float, "stopband_edge_hz": float,
               "stopband_attenuation_db": float, "approximation": str, "transform": str, "sample_rate_hz": float},
    "section": {"laid_out": str, "supply_v": float, "analog_ground_v": float},
}


@dataclass(frozen=True)
class Spec:
    passband_hz: float
    ripple_db: float
    stopband_hz: float
    attenuation_db: float
    fs: float
    laid_out: str
    supply_v: float
    vcm: float


@dataclass
class Section:
    """One biquad, DC gain +1, in z^-1: b and a."""

    f0_hz: float
    q: float
    zero_hz: float
    b: np.ndarray
    a: np.ndarray


def read_spec(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path} is not TOML: {error}") from None
    values = {}
    for table, keys in KEYS.items():
        for key, kind in keys.items():
            value = data.get(table, {}).get(key) if isinstance(data.get(table), dict) else None
            if value is None:
                raise DesignError(f"{path} has no [{table}] {key}")
            if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise DesignError(f"{path}: [{table}] {key} = {value!r} is not a number")
            if kind is str and not isinstance(value, str):
                raise DesignError(f"{path}: [{table}] {key} = {value!r} is not a word")
            values[key] = kind(value)
    if values["approximation"].lower() != "cauer":
        raise DesignError(f"{path}: approximation {values['approximation']!r} is not one this script designs (cauer)")
    if "bilinear" not in values["transform"].lower() or "prewarp" not in values["transform"].lower():
        raise DesignError(f"{path}: transform {values['transform']!r} is not the prewarped bilinear transform")
    if values["laid_out"] != "lowest-q":
        raise DesignError(f"{path}: laid_out {values['laid_out']!r} is not lowest-q")
    fs = values["sample_rate_hz"]
    if not 0 < values["passband_edge_hz"] < values["stopband_edge_hz"] < fs / 2:
        raise DesignError(f"{path}: the band edges must rise and stay below fs/2")
    if not 0 < values["passband_ripple_db"] < values["stopband_attenuation_db"]:
        raise DesignError(f"{path}: the ripple must be positive and below the attenuation")
    return Spec(values["passband_edge_hz"], values["passband_ripple_db"], values["stopband_edge_hz"],
                values["stopband_attenuation_db"], fs, values["laid_out"], values["supply_v"], values["analog_ground_v"])


def prewarp(frequency_hz, fs):
    """Analog frequency in rad/s that the bilinear transform maps onto frequency_hz."""
    return 2 * fs * np.tan(np.pi * frequency_hz / fs)


def prototype(spec):
    """Order and analog zeros, poles and gain of the prewarped Cauer response."""
    passband = prewarp(spec.passband_hz, spec.fs)
    stopband = prewarp(spec.stopband_hz, spec.fs)
    ripple = spec.ripple_db - RIPPLE_MARGIN_DB
    attenuation = spec.attenuation_db + ATTENUATION_MARGIN_DB
    order, edge = signal.ellipord(passband, stopband, ripple, attenuation, analog=True)
    zeros, poles, gain = signal.ellip(order, ripple, attenuation, edge, analog=True, output="zpk")
    if order % 2:
        raise DesignError(f"the response is of odd order {order}: this script builds biquads only")
    return order, zeros, poles, gain


def sections(spec):
    """Biquads in the order of the cascade, lowest Q first, each with 0 dB at DC.

    Each pole pair takes the zero pair nearest to it, the highest-Q pair first.
    """
    order, zeros, poles, _ = prototype(spec)
    pole_pairs = sorted((p for p in poles if p.imag > 0), key=lambda p: -abs(p) / (-2 * p.real))
    zero_pairs = [z for z in zeros if z.imag > 0]
    if len(pole_pairs) != order // 2 or len(zero_pairs) != order // 2:
        raise DesignError("the prototype's poles or zeros do not come in complex pairs")
    built = []
    for pole in pole_pairs:
        zero = min(zero_pairs, key=lambda z: abs(abs(z) - abs(pole)))
        zero_pairs.remove(zero)
        z_zeros, z_poles, _ = signal.bilinear_zpk([zero, np.conj(zero)], [pole, np.conj(pole)], 1.0, spec.fs)
        b = np.real(np.poly(z_zeros))
        a = np.real(np.poly(z_poles))
        b *= a.sum() / b.sum()
        built.append(Section(abs(pole) / (2 * np.pi), abs(pole) / (-2 * pole.real), abs(zero) / (2 * np.pi), b, a))
    return sorted(built, key=lambda section: section.q)


def cascade(parts):
    b, a = np.array([1.0]), np.array([1.0])
    for part in parts:
        b, a = np.convolve(b, part.b), np.convolve(a, part.a)
    return b, a


def mask_figures(spec, parts, points=20000):
    """Passband ripple and stopband attenuation of the cascade, both in dB, from freqz."""
    b, a = cascade(parts)
    passband = np.linspace(0, spec.passband_hz, points)
    stopband = np.linspace(spec.stopband_hz, spec.fs / 2, points)
    _, pass_response = signal.freqz(b, a, passband, fs=spec.fs)
    _, stop_response = signal.freqz(b, a, stopband, fs=spec.fs)
    pass_db = 20 * np.log10(np.abs(pass_response))
    stop_db = 20 * np.log10(np.maximum(np.abs(stop_response), 1e-300))
    return {"ripple_db": pass_db.max() - pass_db.min(), "passband_max_db": pass_db.max(),
            "passband_min_db": pass_db.min(), "attenuation_db": pass_db.max() - stop_db.max()}
