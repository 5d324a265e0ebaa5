"""Comparator delay, d0 + d1/|v|^x1 of "Signal-dependent timing jitter in continuous-time
sigma-delta modulators" (Cherry, Snelgrove and Schvan): the model, its fit to a table of
delay against input, the letter's three cases on the edge-timed simulator, and the input
below which the ctdsm comparator would miss its retiming edge.

The letter's loop is a second-order single-bit CT loop at a 1 GHz clock with a
full-period NRZ DAC that starts when the comparator has decided. Each DAC edge is moved
by the delay that the comparator input of its decision gives.
"""
import csv
import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from hyaline_loop.loop import architectures, circuit, loopfile, mapping, simulate, span, spectrum, statespace

LETTER_PERIOD = 1e-9
LETTER_D0 = 200e-12
LETTER_X1 = 2.0
# d1 of the three cases in s V^2 and the SNR that the letter reports for each, dB
CASES = (0.0, 0.2e-12, 20e-12)
REPORTED = (77.4, 55.7, 45.0)
# the letter's loop is designed for the fixed delay d0 with MOD2's NTF, (1 - z^-1)^2, by the readout of
# two integrators on the input less the DAC and a direct DAC path to the comparator
NTF = ((1.0, -2.0, 1.0), (1.0, 0.0, 0.0))
# volts of comparator input for one unit of the loop's states, whose DAC full scale is 1
SCALE = 1.0
# a decision later than this share of the period is overtaken by the next sample
CAP = 0.999
RECORDS = 32
SEED = 20261223
# the input amplitude is chosen on records of a seed of its own, on this grid in dBFS
CHOICE_SEED = 20261224
AMPLITUDES = tuple(np.round(np.arange(-12.0, -0.9, 0.5), 1))
# ctdsm: the retiming latch passes the decision on the falling edge, half a period after sampling,
# and needs its input this long before it (a choice until the comparator bench gives its own)
SETUP = 1e-9
RETIMING_SUPPLY = 2.7
PENDING_TREND = "hyaline:study:delay_trend"


@dataclass(frozen=True)
class Model:
    """delay = d0 + d1 / |v|^x1, in seconds, v in volts."""
    d0: float
    d1: float
    x1: float

    def __post_init__(self):
        if not (math.isfinite(self.d0) and self.d0 >= 0 and math.isfinite(self.d1) and self.d1 >= 0
                and math.isfinite(self.x1) and self.x1 > 0):
            raise ValueError(f"a delay model needs d0 >= 0, d1 >= 0 and x1 > 0, not {self.d0}, {self.d1}, {self.x1}")

    def seconds(self, inputs):
        magnitude = np.abs(np.asarray(inputs, dtype=float))
        with np.errstate(divide="ignore", invalid="ignore"):
            return self.d0 + np.where(magnitude > 0, self.d1 / magnitude ** self.x1, np.inf if self.d1 else 0.0)

    def level(self, budget):
        """The input magnitude below which the delay passes budget seconds; 0 where it never does."""
        if not budget > self.d0:
            raise ValueError(f"the delay d0 of {self.d0 * 1e9:.3g} ns alone reaches the budget of {budget * 1e9:.3g} ns")
        return (self.d1 / (budget - self.d0)) ** (1 / self.x1) if self.d1 else 0.0


@dataclass(frozen=True)
class Delay:
    """The simulator's delay function: the model's delay in periods, capped at CAP."""
    model: Model
    period: float

    def __call__(self, inputs):
        return np.minimum(self.model.seconds(inputs) / self.period, CAP)


def read_table(path):
    """Inputs in volts and delays in seconds from a CSV table with the header input_v,delay_s."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ValueError(f"cannot read the delay table {path}: {error.strerror}") from None
    if not rows or [cell.strip() for cell in rows[0]] != ["input_v", "delay_s"]:
        raise ValueError(f"{path}: the first line must be the header input_v,delay_s")
    inputs, delays = [], []
    for number, row in enumerate(rows[1:], 2):
        try:
            if len(row) != 2:
                raise ValueError
            value, delay = float(row[0]), float(row[1])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not two numbers: {','.join(row)!r}") from None
        inputs.append(value)
        delays.append(delay)
    return np.array(inputs), np.array(delays)


# the fitted model must give every delay of the table within this share of it, unless the caller sets its own
FIT_TOLERANCE = 0.01
# the delay must vary over the table by at least this share of its largest value
LEAST_SPREAD = 1e-3


def fit(inputs, delays, tolerance=FIT_TOLERANCE):
    """d0, d1 and x1 from a table of delay against input; fails on a table that cannot set them or
    that the model misses by more than tolerance at any point."""
    inputs = np.abs(np.asarray(inputs, dtype=float))
    delays = np.asarray(delays, dtype=float)
    if inputs.shape != delays.shape or inputs.ndim != 1:
        raise ValueError("the delay table must hold one delay for each input")
    if len(np.unique(inputs)) < 4:
        raise ValueError(f"the delay table holds {len(np.unique(inputs))} distinct input magnitudes; "
                         "d0, d1 and x1 need four or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(delays)) and np.all(inputs > 0)
            and np.all(delays > 0)):
        raise ValueError("the delay table must hold finite, nonzero inputs and positive delays")
    if np.ptp(delays) <= LEAST_SPREAD * delays.max():
        raise ValueError("the delay does not vary with the input, so d1 and x1 are undetermined")
    if np.corrcoef(np.log(inputs), delays)[0, 1] >= 0:
        raise ValueError("the delay does not grow as the input falls, as d0 + d1/|v|^x1 does")

    def residuals(values):
        d0, log_d1, x1 = values
        return (d0 + np.exp(log_d1 - x1 * np.log(inputs))) / delays - 1

    # the largest inputs set d0, the smallest the slope of the rest
    order = np.argsort(inputs)
    base = 0.9 * delays.min()
    slope = np.polyfit(np.log(inputs[order[:3]]), np.log(delays[order[:3]] - base), 1)[0]
    guess = [base, np.log(delays[order[0]] - base) - slope * np.log(inputs[order[0]]), max(-slope, 0.1)]
    found = optimize.least_squares(residuals, guess, bounds=([0, -np.inf, 1e-3], [np.inf, np.inf, 20]),
                                   x_scale=[delays.min(), 1.0, 1.0], xtol=1e-15, ftol=1e-15, gtol=1e-15)
    worst = np.abs(found.fun).max()
    if not worst <= tolerance:
        raise ValueError(f"the table does not follow d0 + d1/|v|^x1: a delay is {100 * worst:.2g}% off the best fit")
    singular = np.linalg.svd(found.jac * [delays.min(), 1.0, 1.0], compute_uv=False)
    if not singular[-1] > 1e-6 * singular[0]:
        raise ValueError("the delay table cannot tell d0, d1 and x1 apart")
    d0, log_d1, x1 = found.x
    return Model(float(d0), float(np.exp(log_d1)), float(x1))


def letter_loop(d0=LETTER_D0):
    """The letter's second-order loop as a state-space model in periods, designed for the fixed delay d0."""
    alpha = d0 / LETTER_PERIOD
    states, a = architectures.chain(2)
    fitted = architectures.fitted(states, a, [1.0, 0.0], alpha, alpha + 1, architectures.target(*NTF), "two integrators")
    readout, (_, direct) = fitted.output("y")
    return statespace.Space(states, a, [1.0, 0.0], [-1.0, 0.0], readout * SCALE, direct * SCALE)


def averaged_snr(bits):
    """SNR in dB of the averaged Hann-windowed periodogram of the records, as the letter takes it."""
    bits = np.atleast_2d(np.asarray(bits, dtype=float))
    if bits.shape[1] != spectrum.POINTS:
        raise ValueError(f"a record holds {spectrum.POINTS} decisions, not {bits.shape[1]}")
    window = np.hanning(spectrum.POINTS + 1)[:spectrum.POINTS]
    power = np.mean(np.abs(np.fft.rfft(bits * window, axis=1)) ** 2, axis=0)
    tone = slice(spectrum.TONE_BIN - 1, spectrum.TONE_BIN + 2)
    signal = power[tone].sum()
    noise = power[2:spectrum.band_edge() + 1].sum() - signal
    return float(10 * np.log10(signal / noise))


def case(d1, dbfs, records=RECORDS, seed=SEED, d0=LETTER_D0, x1=LETTER_X1):
    """The letter's loop with the delay model of d1, its input at dbfs of the DAC's full scale."""
    augmented = mapping.Augmented(letter_loop(d0), 10 ** (dbfs / 20), spectrum.tone_frequency())
    start = span.starts(augmented, records, seed)
    bits, _, _ = simulate.simulate(augmented, start, 0.0, 1.0, span.SETTLE + spectrum.POINTS, "y", watch=("y",),
                                   delay=Delay(Model(d0, d1, x1), LETTER_PERIOD))
    return averaged_snr(bits[:, span.SETTLE:])


@dataclass
class Cases:
    amplitude: float
    # the d1 = 0 case's SNR at each amplitude of the grid, on the choice seed
    choice: dict
    snr: tuple

    @property
    def distance(self):
        return tuple(found - reported for found, reported in zip(self.snr, REPORTED))


def choose(snrs, wanted=REPORTED[0]):
    """The amplitude whose SNR is nearest the wanted one, the lower amplitude on a tie."""
    if not snrs:
        raise ValueError("no amplitudes to choose from")
    return min(sorted(snrs), key=lambda amplitude: abs(snrs[amplitude] - wanted))


def cases(workers=None):
    """The amplitude chosen for the d1 = 0 case, and the three cases at it."""
    workers = workers or os.cpu_count()
    with ProcessPoolExecutor(workers) as pool:
        choice = dict(zip(AMPLITUDES, pool.map(case, [0.0] * len(AMPLITUDES), AMPLITUDES,
                                                [RECORDS] * len(AMPLITUDES), [CHOICE_SEED] * len(AMPLITUDES))))
        amplitude = choose(choice)
        snr = tuple(pool.map(case, CASES, [amplitude] * len(CASES)))
    return Cases(amplitude, choice, snr)


def rises(snrs):
    """Lines naming each case whose SNR does not fall below the previous case's."""
    return [f"d1 = {CASES[index] * 1e12:g} ps V^2 gives {snrs[index]:.2f} dB, not below the "
            f"{snrs[index - 1]:.2f} dB of d1 = {CASES[index - 1] * 1e12:g} ps V^2"
            for index in range(1, len(snrs)) if not snrs[index] < snrs[index - 1]]


@dataclass
class Retiming:
    model: Model
    budget: float
    level: float
    # share of the settled samples whose comparator input lies below the level
    share: float
    samples: int


def retiming(design, model, setup=SETUP, records=RECORDS, seed=SEED, supply=RETIMING_SUPPLY):
    """The ctdsm comparator's input level below which its delay passes half the period less
    the retiming latch's setup, and the share of samples of the loop as built (its
    amplifiers at G and the design margin, nominal RC) that fall below it."""
    budget = circuit.PERIOD / 2 - setup
    level = model.level(budget)
    loop = loopfile.loop_of(design)
    augmented = span.augmented_at(loop, 1.0, gbw=design["amplifiers"]["gbw_hz"],
                                  phase_margin=design["amplifiers"]["design_phase_margin_deg"])
    periods = span.SETTLE + spectrum.POINTS
    sampled = np.zeros((records, periods))
    simulate.simulate(augmented, span.starts(augmented, records, seed), loop["alpha"], loop["beta"], periods,
                      sampled=sampled)
    inputs = np.abs(sampled[:, span.SETTLE:]) * supply
    return Retiming(model, budget, level, float(np.mean(inputs < level)), inputs.size)

