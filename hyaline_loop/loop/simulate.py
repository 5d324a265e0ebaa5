"""Edge-timed simulation of the CT loop.

The loop is integrated exactly from event to event (sampling instants and DAC
pulse edges) with the matrix exponential, so an edge may fall anywhere in the
period. Pulse n runs from n + rise[n] to n + fall[n] periods.
"""
import math

import numpy as np
from scipy import linalg


class Stepper:
    """Transitions over arbitrary lengths of a block [[m, dac], [0, 0]], one per record."""

    def __init__(self, augmented, terms=14):
        size = augmented.size
        block = np.zeros((size + 1, size + 1))
        block[:size, :size] = augmented.matrix
        block[:size, size] = augmented.dac
        self.block = block
        self.size = size
        self.norm = np.linalg.norm(block, 1)
        self.powers = [np.eye(size + 1)]
        for order in range(1, terms):
            self.powers.append(self.powers[-1] @ block / order)
        self.powers = np.array(self.powers)
        self.cache = {}

    def one(self, length):
        if length not in self.cache:
            self.cache[length] = linalg.expm(self.block * length)
        return self.cache[length]

    def many(self, lengths):
        lengths = np.asarray(lengths, dtype=float)
        if np.all(lengths == lengths[0]):
            return np.broadcast_to(self.one(float(lengths[0])), (lengths.size,) + self.block.shape)
        # scaling and squaring of a truncated taylor series, all records at once
        halvings = max(0, math.ceil(math.log2(max(self.norm * lengths.max(), 1e-300) / 0.5)))
        scaled = lengths / 2 ** halvings
        steps = scaled[:, None] ** np.arange(len(self.powers))[None, :]
        whole = np.einsum("rk,kij->rij", steps, self.powers)
        for _ in range(halvings):
            whole = whole @ whole
        return whole


def simulate(augmented, start, rise, fall, periods, node="v2", watch=("v1", "v2"), slopes=None, decisions=None,
             sampled=None, delay=None, hysteresis=0.0):
    """Returns the decisions and the lowest and highest voltage of each watched node.

    With slopes, an array of records by watched nodes, the largest rate of change of
    each watched node is kept there, in volts per volt of supply per period. With
    decisions (records by periods, each +1, -1 or 0 for no pulse) the DAC is driven
    from them instead of the comparator. With sampled, an array of records by periods,
    the comparator input at each sampling instant is kept there.

    rise and fall are arrays (records by periods) or numbers, in periods after each
    decision's sampling instant. A pulse must start inside its own period and end
    within the next one.

    With delay, a function from the comparator inputs at a sample (one a record) to
    the comparator's delays in periods, the pulse is NRZ (fall = rise + 1) and each
    of its edges comes the delay of the decision that makes it after rise: pulse n
    runs from n + rise + d[n] to n + 1 + rise + d[n + 1]. The delays must keep every
    edge inside its own period.

    With hysteresis, in the units of the comparator input, the comparator keeps its
    previous decision until its input passes half of it the other way.
    """
    z = np.array(start, dtype=float)
    records = z.shape[0]
    if decisions is not None:
        decisions = np.asarray(decisions, dtype=float)
        if decisions.shape != (records, periods) or not np.all(np.isin(decisions, (-1.0, 0.0, 1.0))):
            raise ValueError(f"decisions must be {records} by {periods} values of -1, 0 or 1")
    rise = np.broadcast_to(np.asarray(rise, dtype=float), (records, periods))
    fall = np.broadcast_to(np.asarray(fall, dtype=float), (records, periods))
    if delay is not None:
        if np.any(fall != rise + 1) or np.any(rise < 0) or np.any(rise >= 1):
            raise ValueError("a comparator delay moves the edges of an NRZ pulse that starts inside its period")
    elif np.any(rise <= 0) or np.any(rise >= 1) or np.any(fall <= rise) or np.any(fall > rise + 2) \
            or np.any(fall > 2):
        raise ValueError("every pulse must start inside its own period and end by the next sample but one")
    stepper = Stepper(augmented)
    size = augmented.size
    readout, level_gain = augmented.readout(node)
    watched = [augmented.readout(name) for name in watch]
    lowest = np.full((records, len(watch)), np.inf)
    highest = np.full((records, len(watch)), -np.inf)

    rates = [(row @ augmented.matrix, row @ augmented.dac) for row, _ in watched]

    def look(level):
        for column, (row, gain) in enumerate(watched):
            value = z @ row + gain * level
            np.minimum(lowest[:, column], value, out=lowest[:, column])
            np.maximum(highest[:, column], value, out=highest[:, column])
            if slopes is not None:
                rate_row, rate_gain = rates[column]
                np.maximum(slopes[:, column], np.abs(z @ rate_row + rate_gain * level), out=slopes[:, column])

    bits = np.zeros((records, periods))
    previous_bit = np.zeros(records)
    previous_fall = np.zeros(records)
    for n in range(periods):
        # the previous pulse is still on at the sample when it ends after it
        level = previous_bit * (previous_fall > 1)
        value = z @ readout + level_gain * level
        if sampled is not None:
            sampled[:, n] = value
        bit = np.where(value + 0.5 * hysteresis * previous_bit >= 0, 1.0, -1.0) if decisions is None \
            else decisions[:, n]
        bits[:, n] = bit
        starts, ends = rise[:, n], fall[:, n]
        if delay is not None:
            starts = starts + np.asarray(delay(value), dtype=float)
            if starts.shape != (records,) or not np.all((starts > 0) & (starts < 1)):
                raise ValueError("a comparator delay put a DAC edge outside its own period")
            # the previous pulse ends where this one starts, and this one ends with the next decision's edge
            previous_fall = np.where(n > 0, starts + 1, previous_fall)
            ends = np.full(records, 2.0)

        edges = np.sort(np.column_stack([np.clip(previous_fall - 1, 0, 1), starts, np.clip(ends, 0, 1)]), axis=1)
        bounds = np.column_stack([np.zeros(records), edges, np.ones(records)])
        for segment in range(4):
            begin, end = bounds[:, segment], bounds[:, segment + 1]
            middle = 0.5 * (begin + end)
            level = previous_bit * (middle < previous_fall - 1) + bit * ((middle >= starts) & (middle < ends))
            look(level)
            whole = stepper.many(end - begin)
            z = np.einsum("rij,rj->ri", whole[:, :size, :size], z) + whole[:, :size, size] * level[:, None]
            look(level)
        previous_bit = bit
        previous_fall = ends
    return bits, lowest, highest
