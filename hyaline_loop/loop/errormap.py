"""DT model of DAC clock jitter by the error-mapping terms of "Analysis of Clock-Jitter
Effects in Continuous-Time Delta-Sigma Modulators Using Discrete-Time Models"
(Section II, Tables I and II).

Each term of the loop filter's partial-fraction expansion takes the decision through
a coefficient set by the jittered edges of that decision's pulse, so the edge errors
act on the DAC path only and the input path stays exact. Time is in clock periods.
"""
import numpy as np
from scipy import linalg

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


def expand(a, b, c, alpha, beta, tolerance=1e-9):
    """DT expansion of the CT filter c (sI - a)^-1 b, time in periods, for a pulse from alpha
    to beta inside one period; each CT pole maps to one term of Table I or II.

    Repeated poles, whose expansion holds 1/(z-1)^2 and higher, must be given as terms.
    """
    values, vectors = np.linalg.eig(a)
    gaps = np.abs(values[:, None] - values[None, :]) + np.eye(len(values))
    if len(values) > 1 and gaps.min() < tolerance * max(1.0, np.abs(values).max()):
        raise ValueError("the loop filter has a repeated pole; give its expansion as terms")
    residues = (c @ vectors) * np.linalg.solve(vectors, b)
    terms = []
    for value, residue in zip(values, residues):
        if abs(value) < tolerance:
            terms.append(Integrator(1, (residue * (beta - alpha)).real))
        elif value.imag < -tolerance:
            continue
        else:
            pole = np.exp(value)
            k = residue * pole * (pole ** -alpha - pole ** -beta) / value
            terms.append(Pole(pole if value.imag > tolerance else pole.real, k if value.imag > tolerance else k.real))
    if sum(term.size for term in terms) + sum(1 for value in values if value.imag < -tolerance) != len(values):
        raise ValueError("the loop filter's complex poles do not come in pairs")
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


def parts(augmented, alpha, beta, alpha_error, beta_error, node="v2"):
    """The loop filter's expansions, each with its delay in periods and the column that
    each decision adds to its states.

    A pulse that ends after the next sample is split there: its first part acts in its
    own period and its second in the next, and the sample itself carries no error.
    """
    count = augmented.count
    a = augmented.matrix[:count, :count]
    b = augmented.dac[:count]
    c = augmented.space.output(node)[0]
    if beta <= 1:
        expansion = expand(a, b, c, alpha, beta)
        return [(expansion, 0, expansion.inputs(alpha_error, beta_error))]
    zero = np.zeros_like(alpha_error)
    first = expand(a, b, c, alpha, 1.0)
    second = expand(a, b, c, 0.0, beta - 1.0)
    return [(first, 0, first.inputs(alpha_error, zero)), (second, 1, second.inputs(zero, beta_error))]


def dt_model(augmented, alpha, beta, alpha_error, beta_error, start, node="v2"):
    """Decisions of the DT model, records by periods, with the pulse of decision n from
    n + alpha + alpha_error[:, n] to n + beta + beta_error[:, n]."""
    alpha_error = np.asarray(alpha_error, dtype=float)
    beta_error = np.asarray(beta_error, dtype=float)
    z = np.array(start, dtype=float)
    records, periods = alpha_error.shape
    if beta_error.shape != alpha_error.shape or z.shape[0] != records:
        raise ValueError("the edge errors and the start states must hold one row for each record")
    phi, _ = augmented.step(1.0)
    readout, level = augmented.readout(node)
    direct = level if beta > 1 else 0.0

    split = parts(augmented, alpha, beta, alpha_error, beta_error, node)
    matrix = linalg.block_diag(*[expansion.matrix for expansion, _, _ in split])
    output = np.concatenate([expansion.output for expansion, _, _ in split])
    offsets = np.cumsum([0] + [expansion.size for expansion, _, _ in split])

    states = np.zeros((records, matrix.shape[0]), dtype=complex)
    bits = np.zeros((records, periods))
    held = np.zeros(records)
    for n in range(periods):
        value = z @ readout + (states @ output).real + direct * held
        bit = np.where(value >= 0, 1.0, -1.0)
        bits[:, n] = bit
        states = states @ matrix.T
        for (expansion, delay, column), offset in zip(split, offsets):
            if delay == 0:
                states[:, offset:offset + expansion.size] += column[:, n] * bit[:, None]
            elif n > 0:
                states[:, offset:offset + expansion.size] += column[:, n - 1] * held[:, None]
        z = z @ phi.T
        held = bit
    return bits
