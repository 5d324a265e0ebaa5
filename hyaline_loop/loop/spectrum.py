import numpy as np

from hyaline_loop.loop.circuit import OSR

POINTS = 4096
TONE_BIN = 7


def band_edge(points=POINTS):
    return points // (2 * OSR)


def sqnr(bits, tone_bin=TONE_BIN):
    """SQNR in dB of each record (rows of bits) in the signal band, Hann window.

    The Hann window spreads the tone over its bin and the two beside it and DC over
    bins 0 and 1, so those bins are left out of the noise.
    """
    bits = np.atleast_2d(np.asarray(bits, dtype=float))
    points = bits.shape[1]
    if points != POINTS:
        raise ValueError(f"a record holds {POINTS} decisions, not {points}")
    if not 2 < tone_bin < band_edge() - 1 or tone_bin % 2 == 0:
        raise ValueError(f"tone bin {tone_bin} must be odd and inside the band")
    window = np.hanning(points + 1)[:points]
    power = np.abs(np.fft.rfft(bits * window, axis=1)) ** 2
    tone = slice(tone_bin - 1, tone_bin + 2)
    signal = power[:, tone].sum(axis=1)
    band = power[:, 2:band_edge(points) + 1].sum(axis=1)
    noise = band - signal
    return 10 * np.log10(signal / noise)


def tone_frequency(tone_bin=TONE_BIN, points=POINTS, period=250e-9):
    return tone_bin / (points * period)
