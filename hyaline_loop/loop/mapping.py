"""Impulse-invariant mapping of the CT loop filter to its DT equivalent.

Time is counted in clock periods. A DAC pulse of decision n runs from n + alpha
to n + beta; the comparator samples at n. The sine input rides along as two
extra states, so its sampled response is exact as well.
"""
import numpy as np
from scipy import linalg, signal

from hyaline_loop.loop.circuit import PERIOD


class Augmented:
    """The loop's state-space in periods with the sine's two states appended.

    z = (x, sin, cos); vin = amplitude * sin.
    """

    def __init__(self, space, amplitude, tone):
        self.space = space
        count = len(space.states)
        self.count = count
        self.size = count + 2
        omega = 2 * np.pi * tone * PERIOD
        matrix = np.zeros((self.size, self.size))
        matrix[:count, :count] = space.a * PERIOD
        matrix[:count, count] = space.b[:, 0] * PERIOD * amplitude
        matrix[count, count + 1] = omega
        matrix[count + 1, count] = -omega
        self.matrix = matrix
        self.amplitude = amplitude
        self.dac = np.zeros(self.size)
        self.dac[:count] = space.b[:, 1] * PERIOD

    def step(self, length):
        """Transition matrix and DAC column over length periods at a constant DAC level."""
        block = np.zeros((self.size + 1, self.size + 1))
        block[:self.size, :self.size] = self.matrix
        block[:self.size, self.size] = self.dac
        whole = linalg.expm(block * length)
        return whole[:self.size, :self.size], whole[:self.size, self.size]

    def start(self, states, phase):
        """Augmented state vectors (records by size) from circuit states and tone phases."""
        phase = np.asarray(phase, dtype=float)
        z = np.zeros((phase.size, self.size))
        z[:, :self.count] = states
        z[:, self.count] = np.sin(phase)
        z[:, self.count + 1] = np.cos(phase)
        return z

    def readout(self, node):
        """One node voltage as a row over z and a coefficient of the DAC level."""
        node_row, node_input = self.space.output(node)
        full = np.zeros(self.size)
        full[:self.count] = node_row
        full[self.count] = node_input[0] * self.amplitude
        return full, node_input[1]


def pulse_terms(augmented, alpha, beta):
    """DT equivalent of one rectangular pulse, split by the period in which it acts.

    Returns phi, the columns that b[n] and b[n-1] add to z[n+1], and the DAC level
    factor seen at the sampling instant (1 when the previous pulse is still on).
    """
    if not 0 < alpha < beta <= alpha + 2 or beta > 2:
        raise ValueError(f"pulse edges {alpha}, {beta} must satisfy 0 < alpha < beta <= 2")
    phi, _ = augmented.step(1.0)
    ahead, _ = augmented.step(1.0 - min(beta, 1.0))

    # decision n: on from alpha to min(beta, 1) inside its own period
    inside, inside_column = augmented.step(min(beta, 1.0) - alpha)
    current = ahead @ inside_column
    previous = np.zeros(augmented.size)
    seen = 0.0
    if beta > 1:
        tail, tail_column = augmented.step(beta - 1.0)
        rest, _ = augmented.step(2.0 - beta)
        previous = rest @ tail_column
        seen = 1.0
    return phi, current, previous, seen


def loop_filter(augmented, alpha, beta, node="v2"):
    """Transfer function L(z) from the decision to the comparator input, with the sign
    that makes the NTF 1/(1 + L(z)); numerator and denominator in powers of z^-1."""
    phi, current, previous, seen = pulse_terms(augmented, alpha, beta)
    count = augmented.count
    node_row, node_input = augmented.space.output(node)
    # circuit states and the held previous decision
    a = np.zeros((count + 1, count + 1))
    a[:count, :count] = phi[:count, :count]
    a[:count, count] = previous[:count]
    b = np.zeros((count + 1, 1))
    b[:count, 0] = current[:count]
    b[count, 0] = 1.0
    c = np.zeros((1, count + 1))
    c[0, :count] = node_row
    c[0, count] = node_input[1] * seen
    # numerator and denominator come out with one length, so they read as powers of z^-1 too
    numerator, denominator = signal.ss2tf(a, b, c, np.zeros((1, 1)))
    return -numerator[0], denominator


def dt_model(augmented, alpha, beta, start, periods, node="v2", peaks=None, watched=("v1", "v2")):
    """Run the loop with the DT equivalent; returns the decisions (records by periods)
    and the comparator input at each sample. Given peaks (records by watched nodes), it
    takes the largest magnitude of each watched node at the samples."""
    phi, current, previous, seen = pulse_terms(augmented, alpha, beta)
    readout, level = augmented.readout(node)
    direct = level * seen
    rows = [augmented.readout(name) for name in watched] if peaks is not None else []
    z = np.array(start, dtype=float)
    records = z.shape[0]
    held = np.zeros(records)
    bits = np.zeros((records, periods))
    sampled = np.zeros((records, periods))
    for n in range(periods):
        value = z @ readout + direct * held
        bit = np.where(value >= 0, 1.0, -1.0)
        sampled[:, n] = value
        bits[:, n] = bit
        for column, (row, row_level) in enumerate(rows):
            np.maximum(peaks[:, column], np.abs(z @ row + row_level * seen * held), out=peaks[:, column])
        z = z @ phi.T + np.outer(bit, current) + np.outer(held, previous)
        held = bit
    return bits, sampled


def response(augmented, alpha, beta, periods, node="v2"):
    """Comparator input at samples 0 to periods - 1 after one high decision at sample 0,
    from rest and without the tone; L(z)'s impulse response with its sign reversed."""
    phi, current, previous, seen = pulse_terms(augmented, alpha, beta)
    readout, level = augmented.readout(node)
    found = np.zeros(periods)
    z = current.copy()
    for n in range(1, periods):
        # the pulse's tail is on at sample 1 when it ends after it
        found[n] = z @ readout + (level * seen if n == 1 else 0.0)
        z = phi @ z + (previous if n == 1 else 0.0)
    return found
