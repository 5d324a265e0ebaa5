"""The loop across the trimmed RC span: SQNR, stability and swing, each from seeded records."""
from dataclasses import dataclass

import numpy as np

from hyaline_loop.loop import circuit, mapping, simulate, spectrum

# the residual rc that the trim leaves, with room for the detector's own error
SPAN = (0.9, 0.95, 1.0, 1.05, 1.1)
# mean SQNR target of the loop with its amplifiers at each rc of the span
TARGET = 72.0
TARGETS = {rc: TARGET for rc in SPAN}
SWING_SUPPLY = 2.7
RAIL_MARGIN = 0.3
TONE_DBFS = -6.0
SETTLE = 256
RECORDS = 32
# the span's committed figures
REPORT_RECORDS = 1024
SEED = 20261222


@dataclass
class Point:
    rc: float
    sqnr: np.ndarray
    lowest: np.ndarray
    highest: np.ndarray

    @property
    def mean(self):
        return float(np.mean(self.sqnr))

    @property
    def error(self):
        return float(np.std(self.sqnr, ddof=1) / np.sqrt(len(self.sqnr)))

    @property
    def peak(self):
        """Largest excursion of each integrator output from vcm, V at the swing supply."""
        return np.maximum(-self.lowest.min(axis=0), self.highest.max(axis=0)) * SWING_SUPPLY


def starts(augmented, records, seed):
    generator = np.random.default_rng(seed)
    phases = generator.uniform(0, 2 * np.pi, records)
    return augmented.start(np.zeros((records, augmented.count)), phases)


def augmented_at(loop, rc, tone_dbfs=TONE_DBFS, gbw=None, phase_margin=None):
    space = circuit.StateSpace(circuit.elements(loop, rc), gbw=gbw, phase_margin=phase_margin)
    amplitude = loop["fs_ratio"] * 10 ** (tone_dbfs / 20)
    return mapping.Augmented(space, amplitude, spectrum.tone_frequency())


def run(loop, rc, records=RECORDS, seed=SEED, edges=None, gbw=None, tone_dbfs=TONE_DBFS, phase_margin=None):
    """One point of the span with the edge-timed simulator."""
    augmented = augmented_at(loop, rc, tone_dbfs, gbw, phase_margin)
    alpha, beta = edges or (loop["alpha"], loop["beta"])
    bits, lowest, highest = simulate.simulate(augmented, starts(augmented, records, seed), alpha, beta,
                                              SETTLE + spectrum.POINTS)
    return Point(rc, spectrum.sqnr(bits[:, SETTLE:]), lowest, highest)


def quick(loop, rc, records=16, seed=SEED, edges=None, gbw=None, phase_margin=None):
    """SQNR only, with the DT model, which is exact for edges without jitter."""
    augmented = augmented_at(loop, rc, gbw=gbw, phase_margin=phase_margin)
    alpha, beta = edges or (loop["alpha"], loop["beta"])
    bits, _ = mapping.dt_model(augmented, alpha, beta, starts(augmented, records, seed), SETTLE + spectrum.POINTS)
    return spectrum.sqnr(bits[:, SETTLE:])


def quick_peaks(loop, rc, records=16, seed=SEED, gbw=None, phase_margin=None):
    """SQNR and the largest excursion of v1 and of v2 at the samples over the records, V at the swing
    supply, with the DT model; the edge-timed simulator's peak also sees the excursions between samples.
    A loop that runs away gives an infinite peak."""
    augmented = augmented_at(loop, rc, gbw=gbw, phase_margin=phase_margin)
    found = np.zeros((records, 2))
    with np.errstate(all="ignore"):
        bits, _ = mapping.dt_model(augmented, loop["alpha"], loop["beta"], starts(augmented, records, seed),
                                   SETTLE + spectrum.POINTS, peaks=found)
    peak = found.max(axis=0) * SWING_SUPPLY
    return spectrum.sqnr(bits[:, SETTLE:]), np.where(np.isfinite(peak), peak, np.inf)


def stable(point, supply=SWING_SUPPLY):
    """Stable when no integrator output of any record reaches a rail."""
    return bool(np.all(point.peak < supply / 2))


def within_swing(point, supply=SWING_SUPPLY, margin=RAIL_MARGIN):
    return bool(np.all(point.peak <= supply / 2 - margin))


def shortfall(means, targets=TARGETS):
    """Target less mean SQNR at each rc of a mapping from rc to mean; the worst is the largest."""
    return {rc: targets[rc] - mean for rc, mean in means.items()}


def worst(values):
    """The key with the largest value, the first of them on a tie."""
    if not values:
        raise ValueError("no values to pick the worst of")
    return max(values, key=lambda key: values[key])
