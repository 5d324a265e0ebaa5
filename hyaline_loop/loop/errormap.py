"""DT model of DAC clock jitter by the error-mapping terms of "Analysis of Clock-Jitter
Effects in Continuous-Time Delta-Sigma Modulators Using Discrete-Time Models"
(Section II, Tables I and II).

Each term of the loop filter's partial-fraction expansion takes the decision through
a coefficient set by the jittered edges of that decision's pulse, so the edge errors
act on the DAC path only and the input path stays exact. Time is in clock periods.
"""
from math import comb, factorial

import numpy as np
from scipy import linalg

from hyaline_loop.loop import mapping

SHAPES = ("nrz", "rz", "fixed_on", "fixed_off")


class Integrator:
    """k / (z - 1)^order of Table I, with coefficient errors to first order in the edge errors.

    The states form a chain of accumulators; the first takes the coefficient of the
    highest power and the last is the output.
    """

    def __init__(self, order, k):
        if order not in (1, 2, 3):
            raise ValueError(f"Table I holds poles at z = 1 of order 1 to 3, not {order}")
        self.order = order
        self.k = float(k)
        self.size = order
        self.matrix = np.eye(order) + np.eye(order, k=-1)
        self.output = np.eye(order)[-1]

    def coefficients(self, alpha, beta, alpha_error, beta_error):
        """Coefficients of 1/(z-1)^order down to 1/(z-1), one row per pulse."""
        alpha_error, beta_error = np.broadcast_arrays(np.asarray(alpha_error, float), np.asarray(beta_error, float))
        width = beta - alpha
        found = np.zeros(alpha_error.shape + (self.order,))
        found[..., 0] = self.k * (1 + (beta_error - alpha_error) / width)
        if self.order >= 2:
            found[..., 1] = -0.5 * self.k * (alpha_error + beta_error)
        if self.order == 3:
            found[..., 2] = self.k / 12 * (width * (beta_error - alpha_error) + 3 * (alpha_error + beta_error))
        return found


class Pole:
    """k / (z - pole) of Table II, exact for any edge errors.

    A complex pole stands for its pair, k/(z - p) + conj(k)/(z - conj(p)), whose output
    is twice the real part of the one state. The pair's denominator is
    z^2 - 2 Re(p) z + abs(p)^2, which is Table II's where the pole lies on the unit circle.
    """

    def __init__(self, pole, k):
        self.pole = complex(pole)
        self.k = complex(k)
        self.pair = self.pole.imag != 0
        self.size = 1
        self.matrix = np.array([[self.pole]])
        self.output = np.array([2.0 if self.pair else 1.0])

    def coefficients(self, alpha, beta, alpha_error, beta_error):
        pole = self.pole
        alpha_error, beta_error = np.broadcast_arrays(np.asarray(alpha_error, float), np.asarray(beta_error, float))
        factor = (pole ** (beta - alpha_error) - pole ** (alpha - beta_error)) / (pole ** beta - pole ** alpha)
        return np.asarray(self.k * factor)[..., None]


class Expansion:
    """A loop filter as a sum of terms, for pulses whose nominal edges alpha and beta lie
    in one period (0 <= alpha < beta <= 1)."""

    def __init__(self, terms, alpha, beta):
        if not 0 <= alpha < beta <= 1:
            raise ValueError(f"the edges {alpha}, {beta} of an expanded pulse must lie in one period")
        self.terms = list(terms)
        self.alpha = alpha
        self.beta = beta
        self.size = sum(term.size for term in self.terms)
        self.matrix = linalg.block_diag(*[term.matrix for term in self.terms]).astype(complex)
        self.output = np.concatenate([term.output for term in self.terms])

    def inputs(self, alpha_error, beta_error):
        """The column that one decision adds to the states, for each pulse's edge errors."""
        return np.concatenate([term.coefficients(self.alpha, self.beta, alpha_error, beta_error).astype(complex)
                               for term in self.terms], axis=-1)

    def response(self, periods, alpha_error=0.0, beta_error=0.0):
        """Output at samples 0 to periods - 1 after one decision at sample 0."""
        state = self.inputs(alpha_error, beta_error)
        found = np.zeros(periods)
        for n in range(1, periods):
            found[n] = (state @ self.output).real
            state = self.matrix @ state
        return found


# an eigenvalue of the CT filter within this share of the larger of 1 and the matrix's norm
# is a pole at z = 1; a defective triple zero leaves the eigenvalue solver about 1e-5 off zero
AT_ONE = 1e-4


def integrators(residues, alpha, beta):
    """Table I terms of the CT terms r_j / s^j (residues r_1, r_2, ...) for a pulse from alpha to beta.

    The pulse response at sample n >= 1 is the sum of r_j ((n - alpha)^j - (n - beta)^j) / j!,
    a polynomial in n, and k / (z - 1)^m gives k binomial(n - 1, m - 1); the first samples fix the k.
    """
    order = len(residues)
    samples = np.array([sum(r * ((n - alpha) ** j - (n - beta) ** j) / factorial(j)
                            for j, r in enumerate(residues, 1)) for n in range(1, order + 1)])
    basis = np.array([[comb(n - 1, m - 1) for m in range(1, order + 1)] for n in range(1, order + 1)], dtype=float)
    found = np.linalg.solve(basis, samples)
    return [Integrator(m, k) for m, k in zip(range(order, 0, -1), found[::-1])]


def expand(a, b, c, alpha, beta, tolerance=1e-9):
    """DT expansion of the CT filter c (sI - a)^-1 b, time in periods, for a pulse from alpha
    to beta inside one period.

    The poles at s = 0, up to three of them, become Table I terms of order 1 to 3: the
    ordered Schur form splits them from the others, and their CT residues give the terms.
    Every other pole must be single and becomes one term of Table II.
    """
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float).astype(complex)
    c = np.asarray(c, dtype=float).astype(complex)
    size = a.shape[0]
    reach = AT_ONE * max(1.0, np.linalg.norm(a, 1))
    terms = []
    order = int(np.sum(np.abs(np.linalg.eigvals(a)) < reach))
    if order > 3:
        raise ValueError(f"the loop filter has {order} poles at z = 1; Table I holds orders 1 to 3")
    if order:
        form, basis, count = linalg.schur(a.astype(complex), output="complex", sort=lambda value: abs(value) < reach)
        if count != order:
            raise ValueError("the poles at z = 1 could not be split from the others")
        upper, coupling, lower = form[:count, :count], form[:count, count:], form[count:, count:]
        # with upper x - x lower = -coupling, the shear [[1, x], [0, 1]] makes the form block diagonal
        shear = np.eye(size, dtype=complex)
        shear[:count, count:] = linalg.solve_sylvester(upper, -lower, -coupling)
        whole = basis @ shear
        b = np.linalg.solve(whole, b)
        c = c @ whole
        residues = [(c[:count] @ np.linalg.matrix_power(upper, j) @ b[:count]).real for j in range(count)]
        terms += integrators(residues, alpha, beta)
        a, b, c = lower, b[count:], c[count:]
    if a.shape[0]:
        values, vectors = np.linalg.eig(a)
        gaps = np.abs(values[:, None] - values[None, :]) + np.eye(len(values))
        if len(values) > 1 and gaps.min() < tolerance * max(1.0, np.abs(values).max()):
            raise ValueError("the loop filter has a repeated pole away from z = 1, which neither table holds")
        residues = (c @ vectors) * np.linalg.solve(vectors, b)
        for value, residue in zip(values, residues):
            if value.imag < -tolerance:
                continue
            pole = np.exp(value)
            k = residue * pole * (pole ** -alpha - pole ** -beta) / value
            terms.append(Pole(pole if value.imag > tolerance else pole.real, k if value.imag > tolerance else k.real))
        if sum(1 for value in values if value.imag > tolerance) != sum(1 for value in values if value.imag < -tolerance):
            raise ValueError("the loop filter's complex poles do not come in pairs")
    return Expansion(terms, alpha, beta)


def prototype(numerator, denominator, alpha, beta, tolerance=1e-9):
    """Expansion of a DT loop filter given as a prototype, numerator and denominator in
    powers of z^-1 of one length, the comparator input's response to a high decision.

    Its poles at z = 1, up to three, give Table I terms and every other pole, which must
    be single, a term of Table II; the pulse edges set only the error mapping.
    """
    numerator = np.asarray(numerator, dtype=float)
    denominator = np.asarray(denominator, dtype=float)
    if numerator.shape != denominator.shape or numerator.ndim != 1 or len(numerator) < 2 or denominator[0] == 0:
        raise ValueError("a prototype's numerator and denominator must be two arrays of one length")
    if numerator[0] != 0:
        raise ValueError("a prototype loop filter must be strictly proper")
    # in powers of z the same arrays read from the highest power down
    numerator, denominator = numerator / denominator[0], denominator / denominator[0]
    rest, order = denominator, 0
    while order < len(denominator) - 1 and abs(np.polyval(rest, 1.0)) < tolerance * np.abs(rest).sum():
        rest, remainder = np.polydiv(rest, [1.0, -1.0])
        order += 1
    if order > 3:
        raise ValueError(f"the prototype has {order} poles at z = 1; Table I holds orders 1 to 3")
    terms = []
    if order:
        # numerator over the rest as a series in w = z - 1: its coefficients are k_order down to k_1
        shifted = [np.polyval(np.polyder(numerator, j), 1.0) / factorial(j) if j else np.polyval(numerator, 1.0)
                   for j in range(order)]
        divisor = [np.polyval(np.polyder(rest, j), 1.0) / factorial(j) if j else np.polyval(rest, 1.0)
                   for j in range(order)]
        series = []
        for j in range(order):
            series.append((shifted[j] - sum(series[i] * divisor[j - i] for i in range(j))) / divisor[0])
        terms += [Integrator(order - j, k) for j, k in enumerate(series)]
    poles = np.roots(rest) if len(rest) > 1 else np.array([])
    gaps = np.abs(poles[:, None] - poles[None, :]) + np.eye(len(poles))
    if len(poles) > 1 and gaps.min() < 1e-6:
        raise ValueError("the prototype has a repeated pole away from z = 1, which neither table holds")
    slope = np.polyder(denominator)
    for pole in poles:
        if pole.imag < -tolerance:
            continue
        k = np.polyval(numerator, pole) / np.polyval(slope, pole)
        terms.append(Pole(pole if pole.imag > tolerance else pole.real, k if pole.imag > tolerance else k.real))
    return Expansion(terms, alpha, beta)


def edge_errors(shape, first, second):
    """Errors of the rising and falling edge of each pulse, from the seeded list.

    first and second hold one column more than there are pulses; the first column is the
    edge before the first pulse. NRZ and fixed-OFF RZ start each pulse at the edge that
    ended the previous one, fixed-ON RZ ends it a fixed time after its own start.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 2 or first.shape[1] < 2:
        raise ValueError("the edge errors must be two arrays of records by pulses + 1")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("the edge errors hold a value that is not a number")
    if shape == "rz":
        return first[:, 1:], second[:, 1:]
    if shape == "fixed_on":
        return first[:, 1:], first[:, 1:]
    if shape in ("nrz", "fixed_off"):
        return second[:, :-1], second[:, 1:]
    raise ValueError(f"unknown pulse shape {shape!r}; the shapes are {', '.join(SHAPES)}")


def split(augmented, alpha, beta, node="v2"):
    """The loop filter's expansions, each with its delay in periods.

    A pulse that ends after the next sample is split there: its first part acts in its
    own period and its second in the next, and the sample itself carries no error.
    """
    count = augmented.count
    a = augmented.matrix[:count, :count]
    b = augmented.dac[:count]
    c = augmented.space.output(node)[0]
    if beta <= 1:
        return [(expand(a, b, c, alpha, beta), 0)]
    return [(expand(a, b, c, alpha, 1.0), 0), (expand(a, b, c, 0.0, beta - 1.0), 1)]


# the terms given for a loop and its state-space model agree without jitter within this share
# of the largest sample of the pulse response
AGREE = 1e-6
AGREE_PERIODS = 64


def agree(augmented, alpha, beta, parts, node="v2", periods=AGREE_PERIODS):
    """Fails unless the expansions, each with its delay, give the state-space model's pulse
    response without jitter."""
    readout, level = augmented.readout(node)
    found = np.zeros(periods)
    found[1] = level if beta > 1 else 0.0
    for expansion, delay in parts:
        if (expansion.alpha, expansion.beta) != ((alpha, min(beta, 1.0)) if delay == 0 else (0.0, beta - 1.0)):
            raise ValueError(f"a part of the loop's terms spans {expansion.alpha} to {expansion.beta}, "
                             f"which the pulse from {alpha} to {beta} does not split into")
        found[delay:] += expansion.response(periods - delay)
    wanted = mapping.response(augmented, alpha, beta, periods, node)
    scale = np.abs(wanted).max()
    gap = np.abs(found - wanted).max()
    if not gap <= AGREE * scale:
        raise ValueError(f"the loop's terms and its state-space model differ without jitter by {gap:.3g} "
                         f"against pulse response samples of up to {scale:.3g}")


def parts(augmented, alpha, beta, alpha_error, beta_error, node="v2", given=None):
    """The expansions with their delays and the column that each decision adds to their
    states: the loop filter's own, or the terms given for it after they are held against
    its state-space model."""
    if given is None:
        found = split(augmented, alpha, beta, node)
    else:
        agree(augmented, alpha, beta, given, node)
        found = list(given)
    if len(found) == 1:
        expansion, _ = found[0]
        return [(expansion, 0, expansion.inputs(alpha_error, beta_error))]
    zero = np.zeros_like(alpha_error)
    (first, _), (second, _) = found
    return [(first, 0, first.inputs(alpha_error, zero)), (second, 1, second.inputs(zero, beta_error))]


def dt_model(augmented, alpha, beta, alpha_error, beta_error, start, node="v2", given=None, decisions=None,
             sampled=None):
    """Decisions of the DT model, records by periods, with the pulse of decision n from
    n + alpha + alpha_error[:, n] to n + beta + beta_error[:, n]. given is the loop filter
    as terms, a list of (expansion, delay), one part or two for a pulse split at a sample.

    With decisions (records by periods of +1 or -1) the DAC is driven from them instead
    of the comparator; with sampled, an array of records by periods, the comparator input
    at each sample is kept there."""
    alpha_error = np.asarray(alpha_error, dtype=float)
    beta_error = np.asarray(beta_error, dtype=float)
    z = np.array(start, dtype=float)
    records, periods = alpha_error.shape
    if beta_error.shape != alpha_error.shape or z.shape[0] != records:
        raise ValueError("the edge errors and the start states must hold one row for each record")
    if decisions is not None:
        decisions = np.asarray(decisions, dtype=float)
        if decisions.shape != (records, periods) or not np.all(np.isin(decisions, (-1.0, 1.0))):
            raise ValueError(f"decisions must be {records} by {periods} values of -1 or 1")
    phi, _ = augmented.step(1.0)
    readout, level = augmented.readout(node)
    direct = level if beta > 1 else 0.0

    pieces = parts(augmented, alpha, beta, alpha_error, beta_error, node, given)
    matrix = linalg.block_diag(*[expansion.matrix for expansion, _, _ in pieces])
    output = np.concatenate([expansion.output for expansion, _, _ in pieces])
    offsets = np.cumsum([0] + [expansion.size for expansion, _, _ in pieces])

    states = np.zeros((records, matrix.shape[0]), dtype=complex)
    bits = np.zeros((records, periods))
    held = np.zeros(records)
    for n in range(periods):
        value = z @ readout + (states @ output).real + direct * held
        if sampled is not None:
            sampled[:, n] = value
        bit = np.where(value >= 0, 1.0, -1.0) if decisions is None else decisions[:, n]
        bits[:, n] = bit
        states = states @ matrix.T
        for (expansion, delay, column), offset in zip(pieces, offsets):
            if delay == 0:
                states[:, offset:offset + expansion.size] += column[:, n] * bit[:, None]
            elif n > 0:
                states[:, offset:offset + expansion.size] += column[:, n - 1] * held[:, None]
        z = z @ phi.T
        held = bit
    return bits
