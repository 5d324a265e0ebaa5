"""The jitter study: the DT error-mapping model against the edge-timed simulator.

Both read one seeded list of edge errors for each point, and each derives its own edges
from it (jitter.pulses for the simulator, errormap.edge_errors for the DT model), so
that a slip in either shows as a miss. The ctdsm loop keeps its NTF
for every pulse shape: the RZ shapes have their CT coefficients solved for their own
edges, with both DAC currents raised by one over the pulse width so that each pulse
carries the charge of the NRZ one.
"""
import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np

from hyaline_loop.loop import command, errormap, loopfile, simulate, span, spectrum

SHAPES = errormap.SHAPES
KINDS = ("independent", "accumulated")
RZ_EDGES = (0.25, 0.75)
# sigma of the edge errors over the period; the short form runs three of them
JITTER = (1e-5, 3e-5, 1e-4, 3e-4, 1e-3, 3e-3, 1e-2)
SHORT = (1e-4, 1e-3, 1e-2)
RC = 1.0
RECORDS = 32
SEED = 20261222
LIMIT = 1.0
DOMINANT = 10
PENDING_PREFIX = "hyaline:study:jitter_"


@dataclass
class Point:
    shape: str
    kind: str
    sigma: float
    modelled: np.ndarray
    simulated: np.ndarray
    estimated: np.ndarray
    tonality: np.ndarray
    # share of the settled decisions in which the two models differ
    disagreement: float

    @property
    def difference(self):
        return float(np.mean(self.modelled) - np.mean(self.simulated))


def edges(design, shape):
    if shape not in SHAPES:
        raise ValueError(f"unknown pulse shape {shape!r}; the shapes are {', '.join(SHAPES)}")
    if shape == "nrz":
        return float(design["clock"]["alpha"]), float(design["clock"]["beta"])
    return RZ_EDGES


def loop_for(design, shape):
    """The ctdsm loop for a pulse shape, from the loop file, with ideal amplifiers."""
    if shape == "nrz":
        return loopfile.loop_of(design, "ideal")
    found = design["ntf"]
    return command.derive((found["out_of_band_gain"], found["zero_fraction"], found["design_rc"]), found["a1"],
                          found["second_scale"], *edges(design, shape))


def draws(kind, sigma, records, pulses, seed):
    """The seeded list of edge errors in periods: two arrays of records by pulses + 1.

    Independent jitter draws each error on its own. Accumulated jitter sums steps of
    sigma / sqrt(pulses + 1), the effective jitter that gives the last edge a standard
    deviation of sigma.
    """
    generator = np.random.default_rng(seed)
    if kind == "independent":
        first, second = generator.normal(0.0, sigma, (2, records, pulses + 1))
    elif kind == "accumulated":
        steps = generator.normal(0.0, sigma / math.sqrt(pulses + 1), (2, records, pulses + 1))
        first, second = np.cumsum(steps, axis=2)
    else:
        raise ValueError(f"unknown jitter kind {kind!r}; the kinds are {', '.join(KINDS)}")
    return first, second


def pulses(shape, alpha, beta, first, second):
    """Rising and falling edge of every pulse, in periods after its decision, for the
    simulator. Column 0 of the list is the edge before the first pulse."""
    if shape == "rz":
        return alpha + first[:, 1:], beta + second[:, 1:]
    if shape == "fixed_on":
        rise = alpha + first[:, 1:]
        return rise, rise + (beta - alpha)
    if shape == "fixed_off":
        fall = beta + second
        # each pulse starts one off time after the previous one fell
        rise = fall[:, :-1] - 1 + (1 - (beta - alpha))
        return rise, fall[:, 1:]
    if shape == "nrz":
        train = alpha + second
        return train[:, :-1], train[:, 1:] + 1
    raise ValueError(f"unknown pulse shape {shape!r}; the shapes are {', '.join(SHAPES)}")


def nrz_error(bits, shift):
    """e[n] = (v[n] - v[n-1]) dt[n], the output error of an NRZ DAC whose edge n moves by
    dt[n] periods; the first decision of a record has no step."""
    bits = np.atleast_2d(np.asarray(bits, dtype=float))
    shift = np.atleast_2d(np.asarray(shift, dtype=float))
    if bits.shape != shift.shape:
        raise ValueError(f"{shift.shape[-1]} edge errors for {bits.shape[-1]} decisions")
    if not np.all(np.isfinite(shift)):
        raise ValueError("the edge errors hold a value that is not a number")
    steps = np.zeros_like(bits)
    steps[:, 1:] = np.diff(bits, axis=1)
    return steps * shift


def tonality(bits, dominant=DOMINANT, excluded=()):
    """Tonality index of each record: the share of the dominant bins in the power of the
    one-sided spectrum less the share that white noise would give them, renormalised
    (Section IV of the accumulated-jitter study). DC and the excluded bins are left out."""
    bits = np.atleast_2d(np.asarray(bits, dtype=float))
    points = bits.shape[1]
    if points < 8 * dominant:
        raise ValueError(f"a record of {points} samples is too short for {dominant} dominant bins")
    power = np.abs(np.fft.rfft(bits, axis=1)[:, 1:points // 2]) ** 2
    keep = np.ones(power.shape[1], dtype=bool)
    for bin_ in excluded:
        keep[bin_ - 1] = False
    power = power[:, keep]
    share = np.sort(power, axis=1)[:, -dominant:].sum(axis=1) / power.sum(axis=1)
    bias = 2 * dominant / points * (math.log(points / (2 * dominant)) + 1)
    return (share - bias) / (1 - bias)


def point(loop, shape, kind, sigma, records=RECORDS, seed=SEED):
    if sigma not in JITTER:
        raise ValueError(f"jitter {sigma} is not a point of the study")
    alpha, beta = loop["alpha"], loop["beta"]
    augmented = span.augmented_at(loop, RC)
    start = span.starts(augmented, records, seed)
    periods = span.SETTLE + spectrum.POINTS
    first, second = draws(kind, sigma, records, periods, [seed, KINDS.index(kind), JITTER.index(sigma)])

    alpha_error, beta_error = errormap.edge_errors(shape, first, second)
    modelled = errormap.dt_model(augmented, alpha, beta, alpha_error, beta_error, start)
    rise, fall = pulses(shape, alpha, beta, first, second)
    simulated, _, _ = simulate.simulate(augmented, start, rise, fall, periods)
    nominal, _, _ = simulate.simulate(augmented, start, alpha, beta, periods)
    estimated = nominal + nrz_error(nominal, rise - alpha)

    settled = slice(span.SETTLE, None)
    return Point(shape, kind, sigma, spectrum.sqnr(modelled[:, settled]), spectrum.sqnr(simulated[:, settled]),
                 spectrum.sqnr(estimated[:, settled]),
                 tonality(simulated[:, settled], excluded=(spectrum.TONE_BIN,)),
                 float(np.mean(modelled[:, settled] != simulated[:, settled])))


def misses(points, limit=LIMIT):
    return [found for found in points if abs(found.difference) > limit]


def worst(points):
    """The point where the DT model and the simulator differ most, the first of them on a tie."""
    if not points:
        raise ValueError("no points to pick the worst of")
    return max(points, key=lambda found: abs(found.difference))


def pending_key(found):
    return f"{PENDING_PREFIX}{found.shape}_{found.kind}"


def listed(path):
    """Keys of the pending list."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read the pending list {path}: {error.strerror}") from None
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def unlisted(points, keys, limit=LIMIT):
    return [found for found in misses(points, limit) if pending_key(found) not in keys]


def study(design, levels=JITTER, records=RECORDS, seed=SEED, workers=None, report=None):
    """Every point of the sweep, shapes outermost, as the table prints them."""
    jobs = [(shape, kind, sigma) for shape in SHAPES for kind in KINDS for sigma in levels]
    loops = {shape: loop_for(design, shape) for shape in SHAPES}
    workers = workers or os.cpu_count()
    found = []
    with ProcessPoolExecutor(workers) as pool:
        running = [pool.submit(point, loops[job[0]], *job, records, seed) for job in jobs]
        for count, future in enumerate(running):
            found.append(future.result())
            if report:
                report(count + 1, len(jobs))
    return found


def label(value):
    return f"{value:.0e}".replace("e-0", "e-")


def groups(points):
    """The points of each shape and kind that has any, in the order of the tables."""
    for shape in SHAPES:
        for kind in KINDS:
            rows = [found for found in points if found.shape == shape and found.kind == kind]
            if rows:
                yield shape, kind, rows


def table(design, points):
    lines = []
    for shape, kind, rows in groups(points):
        alpha, beta = edges(design, shape)
        lines += ["", f"{shape}, {kind} jitter (pulse {alpha:.3f} to {beta:.3f} periods)",
                  "sigma/T   dt model   simulator   nrz estimate   difference   tonality"]
        for found in rows:
            mark = "  miss" if abs(found.difference) > LIMIT else ""
            lines.append(f"{label(found.sigma):<9} {np.mean(found.modelled):8.2f}   "
                         f"{np.mean(found.simulated):9.2f}   {np.mean(found.estimated):12.2f}   "
                         f"{found.difference:10.2f}   {np.mean(found.tonality):8.3f}{mark}")
    largest = worst(points)
    lines += ["", f"largest difference {abs(largest.difference):.2f} dB ({largest.shape}, {largest.kind}, "
                  f"sigma {label(largest.sigma)} T); limit {LIMIT:g} dB"]
    found = misses(points)
    lines.append(f"misses: {len(found)}" if found else "misses: none")
    for miss in found:
        lines.append(f"  miss: {miss.shape} {miss.kind} at sigma {label(miss.sigma)} T: dt model "
                     f"{np.mean(miss.modelled):.2f} dB, simulator {np.mean(miss.simulated):.2f} dB")
    return "\n".join(lines[1:])
