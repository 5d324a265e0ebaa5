"""The NTF chosen over the trimmed RC span.

The search varies the NTF's out-of-band gain, its zero frequency and the RC at
which the CT loop matches it exactly, and keeps the loop whose largest shortfall
against the span's target is least. Each candidate is fitted for amplifiers of
G/rc, G the design GBW, and scored with them in. It runs on its own seeds, so the
figures reported afterwards come from records it never saw.
"""
import os
from concurrent.futures import ProcessPoolExecutor

import numpy as np
from scipy import optimize

from hyaline_loop.loop import amplifiers, circuit, coefficients, ntf, span, trim

RETIME = 2e-9
ALPHA = 0.5 + RETIME / circuit.PERIOD
BETA = ALPHA + 1
R1 = 100e3
R2 = 100e3
FS_RATIO = 0.3
DIVIDER_OHM = 1e6
# first integrator gain while searching; the swing scaling sets the final one
SEARCH_A1 = 0.35
# second integrator scale while searching, near what the swing scaling sets; the fit for the amplifiers
# depends on it, and at 1 it leaves a residual a hundred times that of the scaled loop
SEARCH_SCALE = 0.1
BOUNDS = [(1.2, 2.6), (0.3, 1.3), (0.8, 1.2)]
SEARCH_SEED = 7
SEARCH_RECORDS = 128
GENERATIONS = 40
POPULATION = 10
# largest excursion of either integrator output at the worst rc, V at 2.7 V
PEAK_TARGET = 0.85
# largest excursion of either output at the reset code, V at 2.7 V, 0.15 V inside the rails. Near its fast
# end the loop's largest excursions come from few records, so the fit reads them on more records than the span's
RESET_PEAK = 1.2
RESET_RECORDS = 256
# a loop whose excursion at the reset code's fast end is more than this many times its largest over the span
# is taken as running away; the swing fit keeps the reset code inside the rails for any loop below it
RUNAWAY = 3.0


def candidate(out_of_band_gain, zero_fraction, design_rc, a1=SEARCH_A1, alpha=ALPHA, beta=BETA, gain=1.0):
    """The loop whose DT equivalent for a pulse from alpha to beta is gain times the NTF's loop filter."""
    numerator, denominator = ntf.synthesize(out_of_band_gain, zero_fraction * np.pi / circuit.OSR)
    target_numerator, target_denominator = ntf.loop_filter(numerator, denominator)
    loop = coefficients.solve(target_numerator * gain, target_denominator, alpha, beta, a1, R1, R2, FS_RATIO,
                              DIVIDER_OHM, rc=design_rc)
    loop.update(alpha=alpha, beta=beta, retime=RETIME)
    return loop


def score(parameters, gbw):
    """Largest shortfall over the span of the loop fitted for amplifiers of gbw/rc at the
    design phase margin and run with them; a loop that runs away at the reset code scores 100."""
    try:
        ideal = coefficients.scale_second(candidate(*parameters), SEARCH_SCALE)
        loop = amplifiers.fit(ideal, parameters[2], gbw / parameters[2]).loop
    except ValueError:
        return 100.0
    # the reset code's slow end is the calmer one, so only its fast end is run here
    runs = {rc: span.quick_peaks(loop, rc, SEARCH_RECORDS, SEARCH_SEED, gbw=gbw / rc,
                                 phase_margin=amplifiers.DESIGN_MARGIN) for rc in span.SPAN + trim.RESET_RC[:1]}
    inside = np.max([runs[rc][1] for rc in span.SPAN], axis=0)
    with np.errstate(all="ignore"):
        if not np.all(runs[trim.RESET_RC[0]][1] <= RUNAWAY * inside):
            return 100.0
    gaps = span.shortfall({rc: runs[rc][0].mean() for rc in span.SPAN})
    found = gaps[span.worst(gaps)]
    return float(found) if np.isfinite(found) else 100.0


def search(gbw, workers=None):
    """Fixed seed and a fixed count of generations; returns the parameters and their score."""
    workers = workers or os.cpu_count()
    with ProcessPoolExecutor(workers) as pool:
        found = optimize.differential_evolution(score, BOUNDS, args=(gbw,), seed=SEARCH_SEED, maxiter=GENERATIONS,
                                                popsize=POPULATION, tol=0, polish=False,
                                                updating="deferred", workers=pool.map)
    return tuple(float(value) for value in found.x), float(found.fun)

