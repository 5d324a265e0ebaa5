"""NTF of a single-bit lowpass loop of order 2 or 3 with its zeros spread in band."""
import numpy as np
from scipy import optimize, signal

from hyaline_loop.loop.circuit import OSR

# the in-band noise is least with the zero pair at this share of the band edge: 1/sqrt(3) for
# order 2, and sqrt(3/5) for order 3, whose third zero lies at DC
OPTIMAL_SHARE = {2: np.sqrt(1 / 3), 3: np.sqrt(3 / 5)}


def optimal_zero(osr=OSR, order=2):
    if order not in OPTIMAL_SHARE:
        raise ValueError(f"an NTF of order {order} is not built; the orders are 2 and 3")
    return np.pi / osr * OPTIMAL_SHARE[order]


def largest_gain(numerator, denominator, points=4096):
    _, response = signal.freqz(numerator, denominator, worN=points)
    return float(np.max(np.abs(response)))


def synthesize(out_of_band_gain, zero=None, osr=OSR, order=2):
    """NTF numerator and denominator in powers of z^-1.

    Order 2 has its zero pair at the angle zero; order 3 has one zero at DC as well. A
    zero of 0 puts the pair at DC too. The poles are those of a Butterworth high-pass of
    the same order, with the corner set so that the largest gain of the NTF on the unit
    circle is out_of_band_gain.
    """
    if not 1 < out_of_band_gain < 4:
        raise ValueError(f"out-of-band gain {out_of_band_gain} must lie between 1 and 4")
    zero = optimal_zero(osr, order) if zero is None else zero
    numerator = np.array([1.0, -2 * np.cos(zero), 1.0])
    if order == 3:
        numerator = np.polymul(numerator, [1.0, -1.0])

    def poles(corner):
        _, found, _ = signal.butter(order, corner, "high", output="zpk")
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
