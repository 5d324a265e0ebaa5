"""NTF of a single-bit lowpass loop of order 2 or 3 with its zeros spread in band."""
import numpy as np
from scipy import optimize, signal

from hyaline_loop.loop import circuit, mapping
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


def zero_pair(numerator):
    """The NTF zero of largest magnitude in the upper half plane, or on the real axis when there is none."""
    roots = np.roots(numerator)
    upper = roots[roots.imag >= 0]
    if upper.size == 0:
        raise ValueError("the NTF has no zeros")
    return upper[np.argmax(np.abs(upper))]


def as_built(loop, second_scale, rc=1.0, gbw=None, phase_margin=None):
    """The NTF of a loop as its circuit makes it, from the transfer function whose impulse response is
    its sampled pulse response: numerator and denominator in powers of z^-1, the frequency in Hz and
    the radius of its zero pair, and its largest gain on the unit circle.

    Scaling the second integrator by second_scale keeps every decision of a single-bit loop but scales
    L(z) with it, so the comparator is taken at a gain of 1/second_scale, the gain of the solve.
    """
    augmented = mapping.Augmented(circuit.StateSpace(circuit.elements(loop, rc), gbw, phase_margin), 0.0, 1.0)
    numerator, denominator = mapping.loop_filter(augmented, loop["alpha"], loop["beta"])
    # NTF = 1/(1 + L) with L = numerator/denominator/second_scale
    found_numerator, found_denominator = denominator, denominator + numerator / second_scale
    if not np.all(np.isfinite(found_denominator)) or not np.all(np.abs(np.roots(found_denominator)) < 1):
        raise ValueError("the loop as built is unstable: its NTF has a pole on or outside the unit circle")
    zero = zero_pair(found_numerator)
    return {"numerator": found_numerator, "denominator": found_denominator,
            "zero_hz": float(abs(np.angle(zero)) / (2 * np.pi * circuit.PERIOD)), "zero_radius": float(abs(zero)),
            "out_of_band_gain": largest_gain(found_numerator, found_denominator)}
