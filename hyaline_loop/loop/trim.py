"""The RC trim: the binary MiM banks of c1 and c2, and the code that the tuning search settles on.

C over its nominal value, k, runs from K_LOW to K_HIGH in equal steps, one a code. The
detector compares the replica's RC at the trial code with THRESHOLD times nominal and the
search keeps a bit while the replica is still faster, so it ends at the largest code whose
residual lies below the threshold. With the threshold half a step above nominal, that is the
nearest code.
"""
import math

K_LOW = 0.645
K_HIGH = 1.69
BITS = 4
CODES = 2 ** BITS
STEP = (K_HIGH - K_LOW) / (CODES - 1)
THRESHOLD = 1.05
RESET_CODE = 8
# the untrimmed rc points of the printed table; 1.40 is where a search that rounds down is worst
TABLE_RC = (0.59, 0.75, 1.0, 1.29, 1.40, 1.55)
# the untrimmed span in silicon, ff at 125 C to ss at -40 C
UNTRIMMED = (0.59, 1.55)
# effective rc at the reset code over that span, 0.709 to 1.864, rounded outwards
RESET_RC = (0.70, 0.9, 1.2, 1.55, 1.87)


def k(code):
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {CODES - 1}")
    return K_LOW + STEP * code


def pick(rc, threshold=THRESHOLD):
    """The code that the four-step search ends at for an untrimmed rc: each bit from the top is
    tried and kept while the replica at the trial code is faster than the threshold."""
    if not isinstance(rc, (int, float)) or isinstance(rc, bool) or not math.isfinite(rc) or rc <= 0:
        raise ValueError(f"untrimmed rc {rc!r} is not a positive number")
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if rc * k(trial) < threshold:
            code = trial
    return code


def residual(rc, threshold=THRESHOLD):
    """The trimmed rc at the code found."""
    return rc * k(pick(rc, threshold))


def boundaries(threshold=THRESHOLD):
    """The untrimmed rc at which the search moves from code n - 1 to code n, for n from 1 up."""
    return [threshold / k(code) for code in range(1, CODES)]


def residual_range(low=UNTRIMMED[0], high=UNTRIMMED[1], threshold=THRESHOLD):
    """Least and greatest residual over an untrimmed span. Inside one code the residual is rc k,
    so the extremes lie at the span's ends and on either side of each boundary inside it."""
    points = [low, high]
    for edge in boundaries(threshold):
        if low < edge < high:
            points += [edge * (1 - 1e-12), edge * (1 + 1e-12)]
    found = [residual(point, threshold) for point in points]
    return min(found), max(found)


def reset_span(low=UNTRIMMED[0], high=UNTRIMMED[1]):
    """The effective rc span at the reset code."""
    return low * k(RESET_CODE), high * k(RESET_CODE)


def bank(nominal):
    """The fixed part and the binary parts, least first, of a capacitor of this nominal value."""
    if not isinstance(nominal, (int, float)) or isinstance(nominal, bool) or not nominal > 0:
        raise ValueError(f"nominal capacitance {nominal!r} is not a positive number")
    return K_LOW * nominal, [STEP * nominal * 2 ** bit for bit in range(BITS)]


def bank_value(fixed, parts, code):
    """The bank's capacitance at a code."""
    if len(parts) != BITS:
        raise ValueError(f"a bank has {BITS} binary parts, not {len(parts)}")
    k(code)
    return fixed + sum(part for bit, part in enumerate(parts) if code >> bit & 1)
