"""A loop given as a state-space model, for loops other than the ctdsm circuit.

Time is in clock periods: dx/dt = a x + tone vin + dac u, and the comparator reads
readout x + direct u, where u is the DAC level (the decision while its pulse is on,
else 0). The model offers what the circuit's StateSpace offers to the DT models and
the edge-timed simulator: the states, a and b in seconds with the columns vin and dac,
and the outputs by name (the comparator input and each state).
"""
import numpy as np

from hyaline_loop.loop.circuit import PERIOD


def column(values, size, what):
    if values is None:
        raise ValueError(f"the loop has no {what}")
    found = np.asarray(values, dtype=float)
    if found.shape != (size,):
        raise ValueError(f"the loop's {what} holds {found.size} values for {size} states")
    if not np.all(np.isfinite(found)):
        raise ValueError(f"the loop's {what} holds a value that is not a number")
    if not np.any(found):
        raise ValueError(f"the loop's {what} is all zero, so the loop has none")
    return found


class Space:
    def __init__(self, states, a, tone, dac, readout, direct=0.0, name="y"):
        self.states = list(states)
        size = len(self.states)
        if size == 0 or len(set(self.states)) != size:
            raise ValueError("the loop's states must be one or more distinct names")
        a = np.asarray(a, dtype=float)
        if a.shape != (size, size) or not np.all(np.isfinite(a)):
            raise ValueError(f"the loop's matrix must be {size} by {size} numbers")
        tone = column(tone, size, "tone input")
        dac = column(dac, size, "DAC input")
        readout = column(readout, size, "comparator readout")
        if not np.isfinite(direct):
            raise ValueError("the loop's direct DAC term is not a number")
        if name in self.states:
            raise ValueError(f"the comparator input {name!r} has a state's name")
        self.name = name
        self.a = a / PERIOD
        self.b = np.column_stack([tone, dac]) / PERIOD
        self.rows = {name: (readout, np.array([0.0, float(direct)]))}
        for index, state in enumerate(self.states):
            self.rows[state] = (np.eye(size)[index], np.zeros(2))

    def output(self, node):
        """Row over the states and the coefficients of (vin, dac) giving one output."""
        if node not in self.rows:
            raise ValueError(f"the loop has no output {node!r}; it has {', '.join(self.rows)}")
        return self.rows[node]
