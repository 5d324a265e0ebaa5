"""The NTF chosen over the RC span.

The search varies the NTF's out-of-band gain, its zero frequency and the RC at
which the CT loop matches it exactly, and keeps the loop whose largest shortfall
against the span's targets is least. It runs on its own seeds, so the figures
reported afterwards come from records it never saw.
"""
import os
from concurrent.futures import ProcessPoolExecutor

import numpy as np
from scipy import optimize

from hyaline_loop.loop import circuit, coefficients, ntf, span

RETIME = 2e-9
ALPHA = 0.5 + RETIME / circuit.PERIOD
BETA = ALPHA + 1
R1 = 100e3
R2 = 100e3
FS_RATIO = 0.3
DIVIDER_OHM = 1e6
# first integrator gain while searching; the swing scaling sets the final one
SEARCH_A1 = 0.2
BOUNDS = [(1.2, 2.6), (0.3, 1.3), (0.6, 1.6)]
SEARCH_SEED = 7
SEARCH_RECORDS = 128
GENERATIONS = 40
POPULATION = 10
# largest excursion of either integrator output at the worst rc, V at 2.7 V
PEAK_TARGET = 0.85


def candidate(out_of_band_gain, zero_fraction, design_rc, a1=SEARCH_A1, alpha=ALPHA, beta=BETA, gain=1.0):
    """The loop whose DT equivalent for a pulse from alpha to beta is gain times the NTF's loop filter."""
    numerator, denominator = ntf.synthesize(out_of_band_gain, zero_fraction * np.pi / circuit.OSR)
    target_numerator, target_denominator = ntf.loop_filter(numerator, denominator)
    loop = coefficients.solve(target_numerator * gain, target_denominator, alpha, beta, a1, R1, R2, FS_RATIO,
                              DIVIDER_OHM, rc=design_rc)
    loop.update(alpha=alpha, beta=beta, retime=RETIME)
    return loop


def score(parameters):
    try:
        loop = candidate(*parameters)
    except ValueError:
        return 100.0
    gaps = span.shortfall({rc: span.quick(loop, rc, SEARCH_RECORDS, SEARCH_SEED).mean() for rc in span.SPAN})
    return gaps[span.worst(gaps)]


def search(workers=None):
    """Fixed seed and a fixed count of generations; returns the parameters and their score."""
    workers = workers or os.cpu_count()
    with ProcessPoolExecutor(workers) as pool:
        found = optimize.differential_evolution(score, BOUNDS, seed=SEARCH_SEED, maxiter=GENERATIONS,
                                                popsize=POPULATION, tol=0, polish=False,
                                                updating="deferred", workers=pool.map)
    return tuple(float(value) for value in found.x), float(found.fun)


def scaled(loop, peaks):
    """The loop with both integrator outputs scaled so that the larger excursion at the
    worst rc is PEAK_TARGET. peaks holds the excursions of v1 and v2 there."""
    first, second = peaks
    a1 = coefficients.normalised(loop)[0] * PEAK_TARGET / first
    resized = dict(loop)
    resized["c1"] = circuit.PERIOD / (loop["r1"] * a1)
    resized = {**coefficients.scale_second(resized, PEAK_TARGET / second), **{key: loop[key] for key in
               ("alpha", "beta", "retime")}}
    return resized
