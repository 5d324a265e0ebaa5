"""The amplifier limits that the optimiser sizes to, and the overload case."""
import os
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from hyaline_loop.loop import amplifiers, circuit, large_signal, simulate, span, spectrum

# the fast end of the trimmed span, where the slopes are steepest, and its two ends for the rz step
LIMIT_RC = 0.9
RZ_STEP_RC = (0.9, 1.1)
SLEW_SUPPLY = 3.6
COST_LIMIT = 1.0
# the rz step must be slewed in the first half of the time from the dac edge to the next sample
SLEW_SHARE = 0.5
OVERLOAD_SUPPLY = 2.7
OVERLOAD_RECORDS = 8
OVERLOAD_SETTLE = 256
OVERLOAD_BURST = 512
OVERLOAD_AFTER = 2048


def slopes(loop, rc=LIMIT_RC, supply=SLEW_SUPPLY, records=span.RECORDS, seed=span.SEED):
    """Largest rate of change of v1 and v2 in V/s, and the largest step of v2 at a DAC edge, V.

    The amplifiers are ideal here, so that the step at the DAC edge shows as a step and the
    slope of v2 as the ramp after it."""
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


def referred(limit, rc):
    """A slew limit at rc as the slew rate that the bias must give at nominal rc: the tail
    currents follow the reference current, which goes as 1/R, so the slew rate at rc is the
    nominal one over rc."""
    return limit * rc


def slew_span(loop, span_rc=span.SPAN, workers=None):
    """Slopes and slew limits at each rc, and the worst limit of each integrator referred
    to nominal rc with the rc where it fell."""
    with ProcessPoolExecutor(workers or min(len(span_rc), os.cpu_count())) as pool:
        rates = list(pool.map(slopes, [loop] * len(span_rc), span_rc))
    return (rates,) + worst_slew(loop, span_rc, rates)


def worst_slew(loop, span_rc, rates):
    at = [slew_limits(loop, rate) for rate in rates]
    worst = []
    for column in range(2):
        found = [referred(limit[column], rc) for limit, rc in zip(at, span_rc)]
        index = int(np.argmax(found))
        worst.append((found[index], span_rc[index]))
    return at, worst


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
    return amplifiers.paired(linear.sqnr, point.sqnr), point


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
