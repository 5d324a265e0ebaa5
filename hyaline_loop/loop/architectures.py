"""The loops of the jitter study, each for the four pulse shapes.

- ctdsm: the loop file's loop for ideal amplifiers, whose resonator gives Table II terms only;
- ctdsm_dc: the same circuit with both NTF zeros at DC and no divider, whose double pole
  at z = 1 gives Table I terms of order 1 and 2;
- architecture_a and architecture_b: the third-order lowpass loops of Table III of
  "Analysis of Clock-Jitter Effects in Continuous-Time Delta-Sigma Modulators Using
  Discrete-Time Models", A with three NTF zeros at DC (Table I, orders 1 to 3) and B with
  one zero at DC and a resonating pair in band (Table I, order 1, and a Table II pair).

The ctdsm loops have their CT coefficients solved for each pulse as the loop file's are.
A and B are state-space models in the reference's form, H_A(s) = r1/s + r2/s^2 + r3/s^3
and H_B(s) = r1/s + (r21 s + r22)/(s^2 + sp^2), driven by the input less the DAC; the
readout, and for the NRZ pulse a direct DAC path to the comparator that makes up for its
half-period delay, are fitted so that the loop's DT equivalent is the NTF's loop filter.
For the RZ pulses, A and B are also given as terms: the partial-fraction expansion of
the NTF's loop filter, which the DT model holds against the state-space model before it
runs.
"""
from dataclasses import dataclass

import numpy as np
from scipy import signal

from hyaline_loop.loop import circuit, command, errormap, loopfile, mapping, ntf, span, spectrum, statespace

LOOPS = ("ctdsm", "ctdsm_dc", "architecture_a", "architecture_b")
RZ_EDGES = (0.25, 0.75)
# the NRZ pulse of the reference's Architecture B, half a period late as ctdsm's is
NRZ_EDGES = (0.5, 1.5)
THIRD_ORDER_GAIN = 1.5
FIT_PERIODS = 64
# the fitted loop's pulse response must equal the target's within this share of its largest sample
FIT_TOLERANCE = 1e-9
RC = 1.0


@dataclass(frozen=True)
class Setting:
    """One loop for one pulse shape: the state-space model that the simulator runs, the
    nominal pulse edges, the input's full scale, the comparator input's name, and the
    terms given for the loop filter (a list of (expansion, delay)) where it is given as terms."""
    space: object
    alpha: float
    beta: float
    full_scale: float
    node: str
    given: tuple = None

    def augmented(self, tone_dbfs=span.TONE_DBFS):
        return mapping.Augmented(self.space, self.full_scale * 10 ** (tone_dbfs / 20), spectrum.tone_frequency())

    def parts(self):
        """The expansions that the DT model runs without jitter, with their delays."""
        if self.given is not None:
            return list(self.given)
        return errormap.split(self.augmented(), self.alpha, self.beta, self.node)


def edges(loop, design, shape):
    if shape not in errormap.SHAPES:
        raise ValueError(f"unknown pulse shape {shape!r}; the shapes are {', '.join(errormap.SHAPES)}")
    if shape != "nrz":
        return RZ_EDGES
    if loop in ("ctdsm", "ctdsm_dc"):
        return float(design["clock"]["alpha"]), float(design["clock"]["beta"])
    return NRZ_EDGES


def circuit_loop(design, shape, zero_fraction=None):
    """The ctdsm circuit's values for a pulse shape, for ideal amplifiers: the loop file's
    own for the NRZ pulse, else solved for the shape's edges and for the zero given as a
    share of the band edge (0 puts both zeros at DC)."""
    alpha, beta = edges("ctdsm", design, shape)
    found = design["ntf"]
    if shape == "nrz" and zero_fraction is None:
        return loopfile.loop_of(design, "ideal")
    fraction = found["zero_fraction"] if zero_fraction is None else zero_fraction
    return command.derive((found["out_of_band_gain"], fraction, found["design_rc"]), found["a1"],
                          found["second_scale"], alpha, beta)


def ctdsm(design, shape, zero_fraction=None):
    """The ctdsm circuit for a pulse shape, with ideal amplifiers at nominal RC."""
    alpha, beta = edges("ctdsm", design, shape)
    loop = circuit_loop(design, shape, zero_fraction)
    return Setting(circuit.StateSpace(circuit.elements(loop, RC)), alpha, beta, loop["fs_ratio"], "v2")


def chain(order):
    """States and matrix, in periods, of the integrators of H_A: x1' = e, x2' = x1, x3' = x2."""
    return [f"x{index}" for index in range(1, order + 1)], np.eye(order, k=-1)


def resonating(zero):
    """States and matrix, in periods, of H_B: the integrator x1 and the resonator x2, x3 at zero radians a period."""
    a = np.zeros((3, 3))
    a[1, 2] = -zero
    a[2, 1] = zero
    return ["x1", "x2", "x3"], a


def target(numerator, denominator, periods=FIT_PERIODS):
    """The comparator input's response to a high decision that the NTF's loop filter asks for."""
    impulse = np.zeros(periods)
    impulse[0] = 1.0
    top, bottom = ntf.loop_filter(numerator, denominator)
    return -signal.lfilter(top, bottom, impulse)


def fitted(states, a, inputs, alpha, beta, wanted, what):
    """The loop whose readout, and direct DAC path for a pulse that ends after the next
    sample, give the wanted pulse response; inputs is where the input less the DAC enters.

    The DAC enters at one over the pulse width, so that every pulse carries one period's charge.
    """
    width = min(beta - alpha, 1.0)
    size = len(states)
    inputs = np.asarray(inputs, dtype=float)
    columns = []
    for index in range(size):
        unit = statespace.Space(states, a, inputs, -inputs / width, np.eye(size)[index])
        columns.append(mapping.response(mapping.Augmented(unit, 0.0, 1.0), alpha, beta, len(wanted), "y"))
    if beta > 1:
        columns.append(np.eye(len(wanted))[1])
    basis = np.column_stack(columns)
    found, *_ = np.linalg.lstsq(basis[1:], wanted[1:], rcond=None)
    gap = np.abs(basis @ found - wanted).max()
    if not gap <= FIT_TOLERANCE * np.abs(wanted).max():
        raise ValueError(f"no readout of {what} gives the NTF for the pulse from {alpha} to {beta} "
                         f"(left {gap:.3g} off)")
    direct = found[size] if beta > 1 else 0.0
    return statespace.Space(states, a, inputs, -inputs / width, found[:size], direct)


def third_order(loop, shape, zero):
    alpha, beta = edges(loop, None, shape)
    numerator, denominator = ntf.synthesize(THIRD_ORDER_GAIN, zero, order=3)
    wanted = target(numerator, denominator)
    if zero == 0:
        states, a = chain(3)
        inputs = [1.0, 0.0, 0.0]
    else:
        states, a = resonating(zero)
        inputs = [1.0, 1.0, 0.0]
    space = fitted(states, a, inputs, alpha, beta, wanted, loop)
    given = None
    if beta <= 1:
        top, bottom = ntf.loop_filter(numerator, denominator)
        given = ((errormap.prototype(-top, bottom, alpha, beta), 0),)
    return Setting(space, alpha, beta, 1.0, "y", given)


def setting(loop, design, shape):
    """The loop of the study by name, for one pulse shape."""
    if loop == "ctdsm":
        return ctdsm(design, shape)
    if loop == "ctdsm_dc":
        return ctdsm(design, shape, zero_fraction=0.0)
    if loop == "architecture_a":
        return third_order(loop, shape, 0.0)
    if loop == "architecture_b":
        return third_order(loop, shape, ntf.optimal_zero(circuit.OSR, 3))
    raise ValueError(f"unknown loop {loop!r}; the loops are {', '.join(LOOPS)}")


def ntf_of(loop, design):
    """The NTF that the loop is derived for, numerator and denominator in powers of z^-1."""
    if loop in ("ctdsm", "ctdsm_dc"):
        found = design["ntf"]
        fraction = found["zero_fraction"] if loop == "ctdsm" else 0.0
        return ntf.synthesize(found["out_of_band_gain"], fraction * np.pi / circuit.OSR)
    if loop == "architecture_a":
        return ntf.synthesize(THIRD_ORDER_GAIN, 0.0, order=3)
    if loop == "architecture_b":
        return ntf.synthesize(THIRD_ORDER_GAIN, order=3)
    raise ValueError(f"unknown loop {loop!r}; the loops are {', '.join(LOOPS)}")
