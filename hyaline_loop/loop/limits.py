"""The amplifier limits that the optimiser sizes to, and the overload case."""
import os
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from hyaline_loop.loop import circuit, large_signal, simulate, span, spectrum

LIMIT_RC = 0.59
SLEW_SUPPLY = 3.6
COST_LIMIT = 1.0
GBW_GRID = tuple(float(f"{10 ** (6 + step / 10):.4g}") for step in range(0, 31))
# the rz step must be slewed in the first half of the time from the dac edge to the next sample
SLEW_SHARE = 0.5
OVERLOAD_SUPPLY = 2.7
OVERLOAD_RECORDS = 8
OVERLOAD_SETTLE = 256
OVERLOAD_BURST = 512
OVERLOAD_AFTER = 2048


def slopes(loop, rc=LIMIT_RC, supply=SLEW_SUPPLY, records=span.RECORDS, seed=span.SEED):
    """Largest rate of change of v1 and v2 in V/s, and the largest step of v2 at a DAC edge, V."""
    augmented = span.augmented_at(loop, rc)
    found = np.zeros((records, 2))
    simulate.simulate(augmented, span.starts(augmented, records, seed), loop["alpha"], loop["beta"],
                      span.SETTLE + spectrum.POINTS, slopes=found)
    _, level = augmented.readout("v2")
    rates = found.max(axis=0) * supply / circuit.PERIOD
    return float(rates[0]), float(rates[1]), float(2 * abs(level) * supply)


def slew_limits(loop, rates):
    """Slew rate each integrator needs, V/s: the first follows its largest slope; the second
    steps by 2 I rz and then ramps, inside SLEW_SHARE of the time to the next sample."""
    first, ramp, step = rates
    window = SLEW_SHARE * (1 - loop["alpha"]) * circuit.PERIOD
    return first, ramp + step / window


def cost(reference, point):
    """Mean SQNR cost of a point against the reference on the same records, and its
    standard error from the record-by-record differences."""
    differences = np.asarray(reference.sqnr) - np.asarray(point.sqnr)
    return float(differences.mean()), float(differences.std(ddof=1) / np.sqrt(differences.size))


def falling(costs, errors):
    """Least-squares fit of costs that never rise along the list (pool adjacent
    violators), each with the standard error of the pooled mean."""
    blocks = []
    for value, error in zip(costs, errors):
        blocks.append([float(value), float(error) ** 2, 1])
        while len(blocks) > 1 and blocks[-2][0] < blocks[-1][0]:
            upper, lower = blocks.pop(), blocks.pop()
            count = upper[2] + lower[2]
            blocks.append([(upper[0] * upper[2] + lower[0] * lower[2]) / count, lower[1] + upper[1], count])
    fitted, fitted_errors = [], []
    for value, variance, count in blocks:
        fitted += [value] * count
        fitted_errors += [variance ** 0.5 / count] * count
    return fitted, fitted_errors


def lowest_passing(grid, costs, errors, limit=COST_LIMIT):
    """Lowest grid gbw from which every higher one keeps the mean cost plus two standard
    errors under the limit; None when even the highest fails.

    Each cost is a noisy mean over chaotic records, so the costs are first fitted to fall
    as the gbw rises, and a pooled cost carries the smaller error of its pool.
    """
    order = np.argsort(grid)
    grid = np.asarray(grid, dtype=float)[order]
    fitted, pooled = falling(np.asarray(costs, dtype=float)[order], np.asarray(errors, dtype=float)[order])
    found = None
    for value, mean, error in zip(reversed(grid), reversed(fitted), reversed(pooled)):
        if mean + 2 * error >= limit:
            break
        found = float(value)
    return found


def _point(arguments):
    loop, rc, gbw = arguments
    return span.run(loop, rc, gbw=gbw)


def gbw_sweep(loop, rc=LIMIT_RC, grid=GBW_GRID, workers=None):
    """The ideal loop and one point for each gbw, all on the same 32 records."""
    jobs = [(loop, rc, None)] + [(loop, rc, gbw) for gbw in grid]
    with ProcessPoolExecutor(workers or os.cpu_count()) as pool:
        points = list(pool.map(_point, jobs))
    return points[0], points[1:]


def _large(arguments):
    loop, rc, supply, amplifier, amplitudes, phases = arguments
    return large_signal.simulate(loop, rc, supply, amplifier, amplitudes, phases)


def large_signal_records(loop, rc, supply, amplifier, amplitudes, records, seed, workers=None):
    """The large-signal loop over seeded records, split among workers."""
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, records)
    chunks = np.array_split(phases, min(records, workers or os.cpu_count()))
    jobs = [(loop, rc, supply, amplifier, amplitudes, chunk) for chunk in chunks]
    with ProcessPoolExecutor(len(chunks)) as pool:
        done = list(pool.map(_large, jobs))
    return np.vstack([bits for bits, _ in done]), np.vstack([excursion for _, excursion in done])


def rz_step_cost(loop, amplifier, linear, rc=LIMIT_RC, supply=SLEW_SUPPLY, records=span.RECORDS, seed=span.SEED):
    """SQNR cost of slewing and input-pair limiting against the linear loop at the same gbw,
    on the same records."""
    amplitude = loop["fs_ratio"] * supply * 10 ** (span.TONE_DBFS / 20)
    amplitudes = np.full(span.SETTLE + spectrum.POINTS, amplitude)
    bits, excursion = large_signal_records(loop, rc, supply, amplifier, amplitudes, records, seed)
    point = span.Point(rc, spectrum.sqnr(bits[:, span.SETTLE:]), -excursion.max(axis=1) / supply,
                       excursion.max(axis=1) / supply)
    return cost(linear, point), point


def recovery(excursion, bounds, settle=OVERLOAD_SETTLE, burst=OVERLOAD_BURST):
    """Periods after the burst until both outputs are back inside their bounds for good,
    for each record; None for a record still outside in the last settle periods."""
    found = []
    for record in range(excursion.shape[0]):
        after = excursion[record, settle + burst:]
        outside = np.nonzero(np.any(after > np.asarray(bounds), axis=1))[0]
        if outside.size == 0:
            found.append(0)
        elif outside[-1] >= len(after) - settle:
            found.append(None)
        else:
            found.append(int(outside[-1] + 1))
    return found


def overload(loop, amplifier, envelope, rc=LIMIT_RC, supply=OVERLOAD_SUPPLY, records=OVERLOAD_RECORDS,
             seed=span.SEED):
    """Recovery of each record, and the largest excursion of v1 and v2 during the burst, V.

    A record has recovered once both outputs stay within 5% over envelope, the largest
    excursions (V at this supply) that the tone alone gave at this rc over the span's records.
    """
    full = loop["fs_ratio"] * supply
    tone = full * 10 ** (span.TONE_DBFS / 20)
    amplitudes = np.concatenate([np.full(OVERLOAD_SETTLE, tone), np.full(OVERLOAD_BURST, full),
                                 np.full(OVERLOAD_AFTER, tone)])
    _, excursion = large_signal_records(loop, rc, supply, amplifier, amplitudes, records, seed)
    burst = excursion[:, OVERLOAD_SETTLE:OVERLOAD_SETTLE + OVERLOAD_BURST].max(axis=(0, 1))
    return recovery(excursion, 1.05 * np.asarray(envelope)), burst
