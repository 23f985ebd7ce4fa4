"""Cauer poles and zeros from Jacobi elliptic functions, apart from scipy's ellip"""

import math

import mpmath


def poles_and_zeros(order, ripple_db, attenuation_db, passband_rad):
    """Upper-half-plane poles and zeros of an even-order analog elliptic low-pass, by the
    degree equation and the cd function (Orfanidis' lecture notes on elliptic filter design)."""
    ripple = mpmath.sqrt(10 ** (mpmath.mpf(ripple_db) / 10) - 1)
    stop = mpmath.sqrt(10 ** (mpmath.mpf(attenuation_db) / 10) - 1)
    k1 = ripple / stop
    k1_complement = mpmath.sqrt(1 - k1 ** 2)
    positions = [mpmath.mpf(2 * index - 1) / order for index in range(1, order // 2 + 1)]

    # selectivity from the degree equation
    quarter = mpmath.ellipk(k1_complement ** 2)
    complement = k1_complement ** order * mpmath.fprod(
        mpmath.ellipfun("sn", position * quarter, k1_complement ** 2) ** 4 for position in positions)
    k = mpmath.sqrt(1 - complement ** 2)
    period = mpmath.ellipk(k ** 2)

    # zeros on the axis, poles from the shifted cd function
    zeros = [1j / (k * mpmath.ellipfun("cd", position * period, k ** 2)) for position in positions]
    shift = mpmath.ellipf(mpmath.atan(1 / ripple), k1_complement ** 2) / (order * mpmath.ellipk(k1 ** 2))
    poles = [1j * mpmath.ellipfun("cd", (position - 1j * shift) * period, k ** 2) for position in positions]
    scale = passband_rad
    return ([complex(pole) * scale for pole in poles], [complex(zero) * scale for zero in zeros])


def frequency_and_q(pole):
    return abs(pole) / (2 * math.pi), abs(pole) / (-2 * pole.real)
