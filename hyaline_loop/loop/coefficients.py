"""CT coefficients of the ctdsm loop from a DT loop filter, by the impulse-invariant mapping.

The loop is described in the period's units by
  a1 = T/(r1 c1), a2 = T/(r2 c2), k2 = I2 T/(c2 FS), kz = I2 rz/FS and the divider d,
and built from them with r1, r2 and the full scale per volt of supply.
"""
import numpy as np
from scipy import optimize

from hyaline_loop.loop import circuit, mapping


def build(a1, a2, k2, kz, d, r1, r2, fs_ratio, divider_ohm):
    period = circuit.PERIOD
    c1 = period / (r1 * a1)
    c2 = period / (r2 * a2)
    dac2_ratio = k2 * c2 * r1 / period
    return {"fs_ratio": fs_ratio, "r1": r1, "c1": c1, "r2": r2, "c2": c2,
            "rz": kz * r1 / dac2_ratio, "dac1_ratio": 1.0, "dac2_ratio": dac2_ratio,
            "divider": d, "divider_ohm": divider_ohm}


def normalised(loop):
    period = circuit.PERIOD
    a1 = period / (loop["r1"] * loop["c1"])
    a2 = period / (loop["r2"] * loop["c2"])
    k2 = loop["dac2_ratio"] * period / (loop["r1"] * loop["c2"])
    kz = loop["dac2_ratio"] * loop["rz"] / loop["r1"]
    return a1, a2, k2, kz, loop["divider"]


def equivalent(loop, alpha, beta, rc=1.0):
    space = circuit.StateSpace(circuit.elements(loop, rc))
    return mapping.loop_filter(mapping.Augmented(space, 0.0, 1.0), alpha, beta)


def pole_angle(poles):
    """Angle in radians a period of the complex pole of largest magnitude in the upper half plane,
    0 when every pole is real."""
    upper = np.asarray(poles)[np.asarray(poles).imag > 0]
    return float(np.angle(upper[np.argmax(np.abs(upper))])) if upper.size else 0.0


def solve(target_numerator, target_denominator, alpha, beta, a1, r1, r2, fs_ratio, divider_ohm, rc=1.0):
    """The loop whose DT equivalent at the given RC matches L(z) = target.

    The target must be (l1 z^-1 + l2 z^-2) / (1 - 2 cos(theta) z^-1 + z^-2). The
    CT loop has a third numerator term from the half-period delay, which rz
    cancels. The divider damps the resonator, so its poles can't lie on the unit
    circle: their angle is matched to the target's and they sit a little inside
    it. Matching the z^-1 term of the denominator instead would pull the angle
    down by far more than the damping, since a pole sum of 2 r cos(theta) with r
    just under 1 needs a much smaller theta. A target with both zeros at DC (theta = 0) has no
    resonator: the divider is held at 0, the loop's denominator is (1 - z^-1)^2 as the
    target's, and the numerator alone is matched.
    """
    target_numerator = np.asarray(target_numerator, dtype=float)
    target_denominator = np.asarray(target_denominator, dtype=float)
    if len(target_denominator) != 3 or len(target_numerator) != 3 or target_numerator[0] != 0:
        raise ValueError("the target must be a strictly proper second-order loop filter")
    theta = np.arccos(np.clip(-target_denominator[1] / 2, -1, 1))
    wanted = np.array([target_numerator[1], target_numerator[2], 0.0, theta])

    at_dc = theta == 0

    def residuals(logs):
        a2, k2, kz = np.exp(logs[:3])
        d = 0.0 if at_dc else np.exp(logs[3])
        numerator, denominator = equivalent(build(a1, a2, k2, kz, d, r1, r2, fs_ratio, divider_ohm),
                                            alpha, beta, rc)
        found = np.array([numerator[1], numerator[2], numerator[3], pole_angle(np.roots(denominator))])
        return ((found - wanted) / np.array([abs(wanted[0]), abs(wanted[0]), abs(wanted[0]), 1e-3]))[:len(logs)]

    # two roots give the same decisions, since the second integrator's dac path and the
    # rz/r2 feedthrough of v1 trade against each other; the one with the larger k2 has the smaller rz
    matches = []
    for a2 in (0.2, 0.5, 1.0):
        for share in (0.1, 1.0):
            guess = np.log([a2, share * a2, 0.3 * a2, max(theta, 1e-4) ** 2 / (a1 * a2) * rc ** 2])
            guess = guess[:3] if at_dc else guess
            fit = optimize.least_squares(residuals, guess, xtol=1e-14, ftol=1e-14, gtol=1e-14)
            if fit.cost < 1e-16:
                matches.append(fit.x)
    if not matches:
        raise ValueError("no loop matches the target")
    best = max(matches, key=lambda logs: logs[1])
    return build(a1, *np.exp(best[:3]), 0.0 if at_dc else np.exp(best[3]), r1, r2, fs_ratio, divider_ohm)


def scale_second(loop, factor):
    """The same decisions with v2 scaled by factor: a2, k2 and kz grow, the divider shrinks."""
    a1, a2, k2, kz, d = normalised(loop)
    return {**loop, **build(a1, a2 * factor, k2 * factor, kz * factor, d / factor, loop["r1"], loop["r2"],
                            loop["fs_ratio"], loop["divider_ohm"])}
