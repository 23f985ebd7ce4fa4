"""z model of the realised section"""

import math

import numpy as np
from scipy import signal

from quagen.filter import network, realise
from quagen.measure import f0_q


def zero_hz(b, fs):
    """The numerator's zero pair mapped back to s as the poles are: |s| / 2 pi of the upper zero."""
    roots = np.roots(b)
    upper = roots[np.argmax(roots.imag)]
    if abs(upper + 1) == 0:
        return math.inf
    return float(abs(2 * fs * (upper - 1) / (upper + 1)) / (2 * math.pi))


class ZModel:
    """Difference equations of the section, sampled at the end of phi1, voltages about VCM."""

    def __init__(self, values, fs, vcm, net=None, unit_farad=None):
        self.net = net or network.biquad()
        self.values = dict(values)
        self.fs = fs
        self.vcm = vcm
        self.unit_farad = unit_farad
        self.transfers = realise.transfer_functions(self.net, self.values)
        self.b, self.a = self.transfers["OUT"]

    def figures(self):
        f0, q = f0_q(self.a[1], self.a[2], self.fs)
        return {"f0_hz": f0, "q": q, "zero_hz": zero_hz(self.b, self.fs), "dc_gain": self.b.sum() / self.a.sum()}

    def dc_state(self, vin):
        """Every OTA output and virtual ground for a constant IN, as benches set them with .ic."""
        state = {}
        for amp in self.net.amplifiers:
            b, a = self.transfers[amp.output]
            state[amp.output] = self.vcm + b.sum() / a.sum() * (vin - self.vcm)
            state[amp.ground] = self.vcm
        return state

    def response(self, vin, output="OUT"):
        """Samples of one output for samples of IN, starting from the DC state of IN's first value."""
        b, a = self.transfers[output]
        vin = np.asarray(vin, dtype=float) - self.vcm
        start = signal.lfilter_zi(b, a) * vin[0]
        out, _ = signal.lfilter(b, a, vin, zi=start)
        return out + self.vcm

    def step(self, low, high, periods, at, output="OUT"):
        vin = np.where(np.arange(periods) < at, low, high)
        return self.response(vin, output)

    def frequency(self, frequencies, output="OUT"):
        b, a = self.transfers[output]
        _, response = signal.freqz(b, a, np.asarray(frequencies, dtype=float), fs=self.fs)
        return response

    def noise_uv(self, band=realise.NOISE_BAND_HZ):
        """kT/C noise at OUT over the band, by switched capacitor and in all, in uV rms."""
        return realise.kt_c_noise_uv(self.net, self.values, self.unit_farad, self.fs, band)
