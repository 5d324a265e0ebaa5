"""The loop with amplifiers that slew and clip.

Each amplifier is a single-pole transconductor into its compensation capacitor:
dv/dt = SR tanh(2 pi GBW (v+ - v-) / SR), held at the rails. For small inputs that
is the linear gain-bandwidth model; for large ones the output slews at SR. The
supply sets every voltage here, since the tanh and the rails are absolute.
"""
import numpy as np

from hyaline_loop.loop import circuit, spectrum


class Amplifier:
    def __init__(self, gbw, slew):
        if not (gbw > 0 and slew > 0):
            raise ValueError(f"an amplifier needs a positive gbw and slew rate, not {gbw} and {slew}")
        self.gbw = gbw
        self.slew = slew


def relax(offset, scale, decay):
    """Exact step of dx/dt = -SR tanh(x / scale) over a time with exp(-t / tau) = decay,
    where scale = SR tau: sinh(x / scale) falls by decay. Stable for any step."""
    ratio = offset / scale
    size = np.abs(ratio)
    logarithm = size + np.log(decay)
    # sinh and asinh overflow for large ratios, where asinh(sinh(y) k) is y + ln k
    small = np.arcsinh(np.sinh(np.minimum(size, 20.0)) * decay)
    large = np.where(logarithm > 20, logarithm, np.arcsinh(0.5 * np.exp(np.minimum(logarithm, 20.0))))
    return np.sign(ratio) * np.where(size < 20, small, large) * scale


def simulate(loop, rc, supply, amplifier, amplitudes, phases, steps=96, node="v2"):
    """Decisions and the largest excursion of v1 and v2 in each period.

    amplitudes gives the tone's peak in volts for each period (records share it);
    phases gives each record's tone phase. Only the jitter-free NRZ pulse of the
    loop file is run here. Each step moves the amplifiers half a step by the exact
    solution of their own equation, the capacitors a whole step by Runge-Kutta with
    the amplifier outputs held, and the amplifiers the other half, so that an
    amplifier much faster than the clock needs no shorter step.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    phases = np.asarray(phases, dtype=float)
    periods = amplitudes.size
    records = phases.size
    space = circuit.StateSpace(circuit.elements(loop, rc), gbw=1.0)
    period = circuit.PERIOD
    a = space.a * period
    b = space.b * period
    amplifiers = np.array([space.states.index(part.name) for part in space.amplifiers])
    capacitors = np.array([index for index in range(len(space.states)) if index not in amplifiers])
    # with gbw = 1 Hz an amplifier's row holds 2 pi period (v+ - v-); its own entry is -2 pi period beta
    own = a[amplifiers, amplifiers]
    tau = 1 / (amplifier.gbw * -own)
    scale = amplifier.slew * period * tau
    rail = supply / 2
    omega = 2 * np.pi * spectrum.tone_frequency() * period
    alpha = loop["alpha"]
    if not (0 < alpha < 1 and abs(loop["beta"] - alpha - 1) < 1e-12):
        raise ValueError("the large-signal loop runs the NRZ pulse only")
    first = max(1, round(steps * alpha))
    lengths = [(first, alpha / first), (steps - first, (1 - alpha) / (steps - first))]
    watched = [space.states.index(name) for name in ("ota1", "ota2")]
    output = space.states.index({"v1": "ota1", "v2": "ota2"}[node])

    def drive(x, time, amplitude, level):
        vin = amplitude * np.sin(omega * time + phases)
        return x @ a.T + vin[:, None] * b[:, 0] + (level * supply)[:, None] * b[:, 1]

    def move_amplifiers(x, time, amplitude, level, length):
        # each amplifier heads for the output that nulls its input, the other states held
        offset = -drive(x, time, amplitude, level)[:, amplifiers] / own
        moved = x[:, amplifiers] + offset - relax(offset, scale, np.exp(-length / tau))
        held = (np.abs(x[:, amplifiers]) >= rail) & (np.sign(offset) == np.sign(x[:, amplifiers]))
        x[:, amplifiers] = np.clip(np.where(held, x[:, amplifiers], moved), -rail, rail)

    def capacitor_slope(x, time, amplitude, level):
        return drive(x, time, amplitude, level)[:, capacitors]

    x = np.zeros((records, len(space.states)))
    bits = np.zeros((records, periods))
    excursion = np.zeros((records, periods, 2))
    previous = np.zeros(records)
    for n in range(periods):
        bit = np.where(x[:, output] >= 0, 1.0, -1.0)
        bits[:, n] = bit
        time = float(n)
        amplitude = amplitudes[n]
        biggest = np.abs(x[:, watched])
        for (count, step), level in zip(lengths, (previous, bit)):
            for _ in range(count):
                move_amplifiers(x, time, amplitude, level, step / 2)
                start = x[:, capacitors].copy()
                k1 = capacitor_slope(x, time, amplitude, level)
                x[:, capacitors] = start + 0.5 * step * k1
                k2 = capacitor_slope(x, time + 0.5 * step, amplitude, level)
                x[:, capacitors] = start + 0.5 * step * k2
                k3 = capacitor_slope(x, time + 0.5 * step, amplitude, level)
                x[:, capacitors] = start + step * k3
                k4 = capacitor_slope(x, time + step, amplitude, level)
                x[:, capacitors] = start + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
                time += step
                move_amplifiers(x, time, amplitude, level, step / 2)
                np.maximum(biggest, np.abs(x[:, watched]), out=biggest)
        excursion[:, n] = biggest
        previous = bit
    return bits, excursion
