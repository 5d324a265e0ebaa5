"""The loop across the RC span: SQNR, stability and swing, each from seeded records."""
from dataclasses import dataclass

import numpy as np

from hyaline_loop.loop import circuit, mapping, simulate, spectrum

SPAN = (0.59, 0.75, 1.0, 1.29, 1.55)
# mean SQNR targets at each rc of the span
TARGETS = {0.59: 65.0, 0.75: 70.0, 1.0: 72.0, 1.29: 70.0, 1.55: 65.0}
SWING_SUPPLY = 2.7
RAIL_MARGIN = 0.3
TONE_DBFS = -6.0
SETTLE = 256
RECORDS = 32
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
