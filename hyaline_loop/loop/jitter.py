"""The jitter study: the DT error-mapping model against the edge-timed simulator.

Both read one seeded list of edge errors for each point, and each derives its own edges
from it (jitter.pulses for the simulator, errormap.edge_errors for the DT model), so
that a slip in either shows as a miss. Each loop of the study (architectures) keeps its
NTF for every pulse shape: the RZ shapes have their CT coefficients solved for their own
edges, with the DAC raised by one over the pulse width so that each pulse carries the
charge of the NRZ one. Every loop draws the same edge errors at a given point.
"""
import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np

from hyaline_loop.loop import architectures, errormap, simulate, span, spectrum

LOOPS = architectures.LOOPS
SHAPES = errormap.SHAPES
KINDS = ("independent", "accumulated")
# sigma of the edge errors over the period
JITTER = (1e-5, 3e-5, 1e-4, 3e-4, 1e-3, 3e-3, 1e-2)
# the short form runs three of them on ctdsm and the largest on every other loop
SHORT = (1e-4, 1e-3, 1e-2)
SHORT_OTHERS = (1e-2,)
RECORDS = 32
SEED = 20261222
LIMIT = 1.0
# share of the jitter's effect on the comparator input, with the DAC driven open loop, that the DT model may miss;
# Table I's first-order terms leave a share of the order of the squared edge errors, and a term of the wrong sign
# or size leaves one of the order of one
INPUT_LIMIT = 1e-3
DOMINANT = 10
PENDING_PREFIX = "hyaline:study:jitter_"


@dataclass
class Point:
    loop: str
    shape: str
    kind: str
    sigma: float
    modelled: np.ndarray
    simulated: np.ndarray
    estimated: np.ndarray
    tonality: np.ndarray
    # share of the settled decisions in which the two models differ
    disagreement: float
    # rms of the DT model's comparator input less the simulator's over rms of the simulator's less its
    # jitter-free one, both driven open loop from the jitter-free decisions
    input_error: float

    @property
    def difference(self):
        return float(np.mean(self.modelled) - np.mean(self.simulated))

    @property
    def missed(self):
        return abs(self.difference) > LIMIT or not self.input_error <= INPUT_LIMIT


def levels(loop, short=False):
    """The jitter levels that the study runs on a loop."""
    if loop not in LOOPS:
        raise ValueError(f"unknown loop {loop!r}; the loops are {', '.join(LOOPS)}")
    if not short:
        return JITTER
    return SHORT if loop == "ctdsm" else SHORT_OTHERS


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


def point(setting, loop, shape, kind, sigma, records=RECORDS, seed=SEED):
    """One point of the study: the DT model and the simulator on one loop's setting for
    one pulse shape, from one seeded list of edge errors."""
    if sigma not in JITTER:
        raise ValueError(f"jitter {sigma} is not a point of the study")
    alpha, beta, node = setting.alpha, setting.beta, setting.node
    augmented = setting.augmented()
    start = span.starts(augmented, records, seed)
    periods = span.SETTLE + spectrum.POINTS
    first, second = draws(kind, sigma, records, periods, [seed, KINDS.index(kind), JITTER.index(sigma)])

    alpha_error, beta_error = errormap.edge_errors(shape, first, second)
    modelled = errormap.dt_model(augmented, alpha, beta, alpha_error, beta_error, start, node, setting.given)
    rise, fall = pulses(shape, alpha, beta, first, second)
    simulated, _, _ = simulate.simulate(augmented, start, rise, fall, periods, node, watch=(node,))
    clean = np.zeros((records, periods))
    nominal, _, _ = simulate.simulate(augmented, start, alpha, beta, periods, node, watch=(node,), sampled=clean)
    estimated = nominal + nrz_error(nominal, rise - alpha)

    # open loop, both models driven from the jitter-free decisions, so that no flipped decision parts them
    driven = np.zeros((records, periods))
    simulate.simulate(augmented, start, rise, fall, periods, node, watch=(node,), decisions=nominal, sampled=driven)
    mapped = np.zeros((records, periods))
    errormap.dt_model(augmented, alpha, beta, alpha_error, beta_error, start, node, setting.given, decisions=nominal,
                      sampled=mapped)

    settled = slice(span.SETTLE, None)
    return Point(loop, shape, kind, sigma, spectrum.sqnr(modelled[:, settled]), spectrum.sqnr(simulated[:, settled]),
                 spectrum.sqnr(estimated[:, settled]),
                 tonality(simulated[:, settled], excluded=(spectrum.TONE_BIN,)),
                 float(np.mean(modelled[:, settled] != simulated[:, settled])),
                 input_error(mapped[:, settled], driven[:, settled], clean[:, settled]))


def input_error(mapped, driven, clean):
    """rms of the DT model's comparator input less the simulator's, over rms of the
    simulator's less its jitter-free input; every array is records by samples."""
    mapped, driven, clean = (np.asarray(values, dtype=float) for values in (mapped, driven, clean))
    if not mapped.shape == driven.shape == clean.shape or mapped.size == 0:
        raise ValueError("the comparator inputs must be three arrays of one shape")
    effect = math.sqrt(np.mean((driven - clean) ** 2))
    if not effect > 0:
        raise ValueError("the jitter moves no comparator input, so the share missed is undefined")
    return math.sqrt(np.mean((mapped - driven) ** 2)) / effect


def misses(points):
    return [found for found in points if found.missed]


def worst(points):
    """The point where the DT model and the simulator differ most, the first of them on a tie."""
    if not points:
        raise ValueError("no points to pick the worst of")
    return max(points, key=lambda found: abs(found.difference))


def pending_key(found):
    return f"{PENDING_PREFIX}{found.loop}_{found.shape}_{found.kind}"


def read_text(path, what):
    """A study input's whole text; a missing or unreadable file fails naming what it is."""
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ValueError(f"cannot read the {what} {path}: {error.strerror}") from None


def listed(path):
    """Keys of the pending list."""
    lines = read_text(path, "pending list").splitlines()
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def unlisted(points, keys):
    return [found for found in misses(points) if pending_key(found) not in keys]


def study(design, short=False, records=RECORDS, seed=SEED, workers=None, report=None, loops=LOOPS):
    """Every point of the sweep, loops outermost and then shapes, as the table prints them."""
    jobs = [(loop, shape, kind, sigma) for loop in loops for shape in SHAPES for kind in KINDS
            for sigma in levels(loop, short)]
    settings = {(loop, shape): architectures.setting(loop, design, shape) for loop in loops for shape in SHAPES}
    workers = workers or os.cpu_count()
    found = []
    with ProcessPoolExecutor(workers) as pool:
        running = [pool.submit(point, settings[job[:2]], *job, records, seed) for job in jobs]
        for count, future in enumerate(running):
            found.append(future.result())
            if report:
                report(count + 1, len(jobs))
    return found


def label(value):
    return f"{value:.0e}".replace("e-0", "e-")


def rows_of(points, loop, shape, kind):
    """The points of one loop, shape and kind, by rising jitter."""
    return sorted((found for found in points if (found.loop, found.shape, found.kind) == (loop, shape, kind)),
                  key=lambda found: found.sigma)


def groups(points):
    """The points of each loop, shape and kind that has any, in the order of the tables."""
    for loop in LOOPS:
        for shape in SHAPES:
            for kind in KINDS:
                rows = rows_of(points, loop, shape, kind)
                if rows:
                    yield loop, shape, kind, rows


def of_loop(points, loop):
    return [found for found in points if found.loop == loop]


def divergence(points):
    """The lowest jitter at which any of the points misses, or None where none does."""
    found = misses(points)
    return min(miss.sigma for miss in found) if found else None


def departure(points):
    """The lowest jitter at which the two models make any decision otherwise, or None
    where they make the same decisions at every point."""
    found = [point.sigma for point in points if point.disagreement > 0]
    return min(found) if found else None


@dataclass
class Conclusion:
    """The reference's lowpass findings read on one loop's simulator figures for one kind of jitter."""
    loop: str
    kind: str
    smallest: float
    largest: float
    # SNR at the largest jitter and SNR lost from the smallest to the largest, by shape
    snr: dict
    loss: dict

    @property
    def least(self):
        """The shape that loses least, the first of them in the order of the shapes on a tie."""
        return min(SHAPES, key=lambda shape: self.loss[shape])

    @property
    def distance(self):
        """NRZ SNR less fixed-OFF RZ SNR at the largest jitter; the reference reports about 6 dB."""
        return self.snr["nrz"] - self.snr["fixed_off"]


def conclusion(points, loop, kind="independent"):
    """The findings on one loop's points, which must hold every shape at two levels or more."""
    snr, loss, ends = {}, {}, set()
    for shape in SHAPES:
        rows = rows_of(points, loop, shape, kind)
        if len(rows) < 2:
            raise ValueError(f"{loop}, {shape}, {kind} jitter has {len(rows)} levels; the findings need two or more")
        ends.add((rows[0].sigma, rows[-1].sigma))
        snr[shape] = float(np.mean(rows[-1].simulated))
        loss[shape] = float(np.mean(rows[0].simulated)) - snr[shape]
    if len(ends) != 1:
        raise ValueError(f"the shapes of {loop}, {kind} jitter span different jitter levels")
    (smallest, largest), = ends
    return Conclusion(loop, kind, smallest, largest, snr, loss)


def findings(found):
    """Two lines that state the reference's findings beside one loop's figures."""
    losses = ", ".join(f"{shape} {found.loss[shape]:.1f}" for shape in SHAPES)
    verdict = "is" if found.least == "fixed_on" else f"is not (least: {found.least})"
    return [f"fixed-ON RZ {verdict} the least sensitive pulse under {found.kind} jitter; SNR lost from sigma "
            f"{label(found.smallest)} to {label(found.largest)} T, dB: {losses}",
            f"NRZ less fixed-OFF RZ at sigma {label(found.largest)} T, {found.kind} jitter: {found.distance:.1f} dB "
            "(the reference reports about 6 dB)"]


def table(design, points):
    lines = []
    for loop in LOOPS:
        own = of_loop(points, loop)
        if not own:
            continue
        lines += ["", f"== {loop}"]
        for _, shape, kind, rows in groups(own):
            alpha, beta = architectures.edges(loop, design, shape)
            lines += ["", f"{loop}: {shape}, {kind} jitter (pulse {alpha:.3f} to {beta:.3f} periods)",
                      "sigma/T   dt model   simulator   nrz estimate   difference   input error   tonality"]
            for found in rows:
                mark = "  miss" if found.missed else ""
                lines.append(f"{label(found.sigma):<9} {np.mean(found.modelled):8.2f}   "
                             f"{np.mean(found.simulated):9.2f}   {np.mean(found.estimated):12.2f}   "
                             f"{found.difference:10.2f}   {found.input_error:11.1e}   "
                             f"{np.mean(found.tonality):8.3f}{mark}")
        largest = worst(own)
        first = divergence(own)
        apart = departure(own)
        share = max(own, key=lambda found: found.input_error)
        lines += ["", f"{loop}: largest difference {abs(largest.difference):.2f} dB ({largest.shape}, {largest.kind}, "
                      f"sigma {label(largest.sigma)} T); limit {LIMIT:g} dB; largest input error "
                      f"{share.input_error:.1e} ({share.shape}, {share.kind}, sigma {label(share.sigma)} T); "
                      f"limit {INPUT_LIMIT:g}; "
                      + (f"first miss at sigma {label(first)} T" if first else "no point misses") + "; "
                      + (f"decisions first differ at sigma {label(apart)} T" if apart else "the same decisions")]
        if len({found.sigma for found in own}) > 1:
            lines += [f"{loop}: {line}" for line in findings(conclusion(own, loop))]
    found = misses(points)
    lines += ["", f"misses: {len(found)}" if found else "misses: none"]
    for miss in found:
        lines.append(f"  miss: {miss.shape} {miss.kind} at sigma {label(miss.sigma)} T on {miss.loop}: dt model "
                     f"{np.mean(miss.modelled):.2f} dB, simulator {np.mean(miss.simulated):.2f} dB, "
                     f"input error {miss.input_error:.1e}")
    return "\n".join(lines[1:])
