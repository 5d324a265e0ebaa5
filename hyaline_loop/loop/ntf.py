"""NTF of a single-bit second-order loop with its zeros spread in band."""
import numpy as np
from scipy import optimize, signal

from hyaline_loop.loop.circuit import OSR


def optimal_zero(osr=OSR):
    # the in-band noise of a second-order ntf is least with the zero pair at 1/sqrt(3) of the band edge
    return np.pi / osr / np.sqrt(3)


def largest_gain(numerator, denominator, points=4096):
    _, response = signal.freqz(numerator, denominator, worN=points)
    return float(np.max(np.abs(response)))


def synthesize(out_of_band_gain, zero=None, osr=OSR):
    """NTF numerator and denominator in powers of z^-1.

    The poles are those of a second-order Butterworth high-pass, with the corner set
    so that the largest gain of the NTF on the unit circle is out_of_band_gain.
    """
    if not 1 < out_of_band_gain < 4:
        raise ValueError(f"out-of-band gain {out_of_band_gain} must lie between 1 and 4")
    zero = optimal_zero(osr) if zero is None else zero
    numerator = np.array([1.0, -2 * np.cos(zero), 1.0])

    def poles(corner):
        _, found, _ = signal.butter(2, corner, "high", output="zpk")
        return np.real(np.poly(found))

    def excess(corner):
        return largest_gain(numerator, poles(corner)) - out_of_band_gain

    # below about 0.01 the poles crowd the zeros and the gain peaks in band instead
    corner = optimize.brentq(excess, 0.02, 0.6, xtol=1e-12)
    return numerator, poles(corner)


def loop_filter(numerator, denominator):
    """L(z) = 1/NTF - 1, numerator and denominator in powers of z^-1."""
    return np.polysub(denominator, numerator), numerator


def zero_frequency(numerator, period):
    """Frequency in Hz of the NTF zero pair nearest to the unit circle."""
    roots = np.roots(numerator)
    upper = roots[np.argmax(roots.imag)]
    return abs(np.angle(upper)) / (2 * np.pi * period)
