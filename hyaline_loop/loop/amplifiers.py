"""Amplifiers in the loop.

Each amplifier is gbw/(s (1 + s/p2)), with the GBW going as G/rc, as a constant-gm bias
with a res_xhigh_po resistor and MiM Miller capacitors makes it, and p2 set by a phase
margin. The loop's values are fitted to the ideal loop's sampled pulse response with the
amplifiers in, and the window of GBW and phase margin is checked around G.
"""
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from hyaline_loop.loop import circuit, coefficients, mapping, span

DESIGN_MARGIN = 65.0
WINDOW = (0.8, 1.2)
FACTORS = (0.8, 0.9, 1.0, 1.1, 1.2)
MARGINS = (55.0, 75.0, 85.0)
# G must hold the window up to 75 degrees; the points at 85 degrees show whether its upper edge can move out
REQUIRED_MARGINS = (55.0, 75.0)
RETIMES = (1e-9, 4e-9)
GRID = (6e6, 8e6, 10e6, 12e6, 14e6, 16e6)
UNTRACKED = (0.7, 1.0, 1.4)
COST_LIMIT = 1.0
RECORDS = 1024
SEED = 20261223

# the fit: l[1..64] of the pulse response, the first four samples weighted up, and the
# angle of the resonator's poles, which sets the NTF zeros, held tightly
FITTED = ("c2", "rz", "divider", "dac2_ratio")
SAMPLES = 64
EARLY = 4
EARLY_WEIGHT = 10.0
RESONATOR_SCALE = 1e-4


def edges(retime):
    alpha = 0.5 + retime / circuit.PERIOD
    return alpha, alpha + 1


def response(loop, rc, gbw=None, phase_margin=None, count=SAMPLES):
    """The sampled pulse response l[1..count] from a decision to the comparator input, with
    the sign of L(z), and the angle in radians a period of the resonator's poles."""
    augmented = mapping.Augmented(circuit.StateSpace(circuit.elements(loop, rc), gbw, phase_margin), 0.0, 1.0)
    phi, current, previous, seen = mapping.pulse_terms(augmented, loop["alpha"], loop["beta"])
    readout, level = augmented.readout("v2")
    state = current.copy()
    samples = np.zeros(count)
    for k in range(count):
        samples[k] = -(state @ readout + (level * seen if k == 0 else 0.0))
        state = phi @ state + (previous if k == 0 else 0.0)
    poles = np.linalg.eigvals(phi[:augmented.count, :augmented.count])
    return samples, coefficients.pole_angle(poles)


@dataclass
class Fit:
    loop: dict
    # rms of the weighted sample residuals over the largest ideal sample, and the resonator's angle error in radians
    residual: float
    resonator: float
    largest: float


def weights(count=SAMPLES):
    found = np.ones(count)
    found[:EARLY] = EARLY_WEIGHT
    return found


def fit(ideal, rc, gbw, phase_margin=DESIGN_MARGIN, start=None):
    """The loop whose pulse response with its amplifiers best matches the ideal loop's at
    rc; c2, rz, the divider and dac2_ratio move, the rest is the ideal loop's."""
    target, total = response(ideal, rc)
    scale = np.abs(target).max()
    weight = weights()
    margin = phase_margin if gbw is not None else None

    def residuals(logs):
        loop = {**ideal, **dict(zip(FITTED, np.exp(logs)))}
        # a trial far off can make the loop unstable; it is returned as a large miss
        with np.errstate(all="ignore"):
            found, poles = response(loop, rc, gbw, margin)
            miss = np.concatenate([weight * (found - target) / scale, [(poles - total) / RESONATOR_SCALE]])
        return np.where(np.isfinite(miss), miss, 1e6)

    begin = np.log([(start or ideal)[key] for key in FITTED])
    with np.errstate(over="ignore", invalid="ignore"):
        found = optimize.least_squares(residuals, begin, xtol=1e-13, ftol=1e-13, gtol=1e-13)
    loop = {**ideal, **dict(zip(FITTED, np.exp(found.x)))}
    samples = found.fun[:-1] / weight
    return Fit(loop, float(np.sqrt(np.mean(found.fun[:-1] ** 2))), float(found.fun[-1] * RESONATOR_SCALE),
               float(np.abs(samples).max()))


@dataclass(frozen=True)
class Point:
    rc: float
    retime: float
    factor: float
    margin: float


def window_points(span_rc=span.SPAN):
    return [Point(rc, retime, factor, margin) for rc in span_rc for retime in RETIMES for factor in FACTORS
            for margin in MARGINS]


def _sqnr(arguments):
    loop, rc, retime, gbw, margin, records, seed = arguments
    return span.quick(loop, rc, records, seed, edges=edges(retime), gbw=gbw, phase_margin=margin)


def paired(reference, found):
    differences = np.asarray(reference) - np.asarray(found)
    return float(differences.mean()), float(differences.std(ddof=1) / np.sqrt(differences.size))


def costs(ideal, loop, runs, records=RECORDS, seed=SEED, workers=None):
    """Paired cost of the loop against the ideal loop on the same records and pulse edges, for
    each key of runs, which gives the rc, the retiming, and the gbw and phase margin of the
    loop's amplifiers; the ideal loop's amplifiers are ideal."""
    references = sorted({(rc, retime) for rc, retime, _, _ in runs.values()})
    jobs = [(ideal, rc, retime, None, None, records, seed) for rc, retime in references]
    jobs += [(loop, rc, retime, gbw, margin, records, seed) for rc, retime, gbw, margin in runs.values()]
    with ProcessPoolExecutor(workers or os.cpu_count()) as pool:
        found = list(pool.map(_sqnr, jobs))
    reference = dict(zip(references, found))
    return {key: paired(reference[run[0], run[1]], sqnr)
            for (key, run), sqnr in zip(runs.items(), found[len(references):])}


def window_costs(ideal, loop, gbw, points=None, **options):
    """Cost at each point of the window, with the loop's amplifiers at factor gbw/rc."""
    points = points or window_points()
    return costs(ideal, loop, {point: (point.rc, point.retime, point.factor * gbw / point.rc, point.margin)
                               for point in points}, **options)


def untracked_costs(ideal, loop, gbw, spreads=UNTRACKED, **options):
    """Cost at each rc, keyed by (spread, rc), with the GBW held at spread times gbw whatever the rc."""
    return costs(ideal, loop, {(spread, rc): (rc, loop["retime"], spread * gbw, DESIGN_MARGIN)
                               for spread in spreads for rc in span.SPAN}, **options)


def bound(cost):
    mean, error = cost
    return mean + 2 * error


def worst(costs):
    """The point whose mean cost plus two standard errors is largest, the first of them on a tie."""
    if not costs:
        raise ValueError("no costs to pick the worst of")
    return max(costs, key=lambda point: bound(costs[point]))


def required(costs, margins=REQUIRED_MARGINS):
    """The costs at the given phase margins."""
    return {point: cost for point, cost in costs.items() if point.margin in margins}


def met(costs, limit=COST_LIMIT, margins=REQUIRED_MARGINS):
    """Whether every point at the given phase margins meets the criterion."""
    return bound(costs[worst(required(costs, margins))]) < limit


def upper_edge(costs, limit=COST_LIMIT, margins=MARGINS):
    """The highest costed phase margin up to which every point from the lowest meets the criterion,
    or None when the points at the lowest already miss."""
    found = None
    for margin in sorted(margins):
        if not met(costs, limit, [value for value in margins if value <= margin]):
            break
        found = margin
    return found


def lowest(results):
    """The lowest G of a mapping from G to whether its window was met, or None."""
    passing = [gbw for gbw, passed in results.items() if passed]
    return min(passing) if passing else None
