"""The loop filter of ctdsm as an element list, its state-space form and its SPICE text.

Voltages are taken from vcm, so vcm is node 0. The DAC input b is +1 for a high
decision and -1 for a low one; the first DAC sinks I1 b from the first virtual
ground and the second sources I2 b into the second, as the cell's DAC steers them.
"""
from dataclasses import dataclass

import numpy as np

PERIOD = 250e-9
OSR = 64


@dataclass(frozen=True)
class Element:
    kind: str
    name: str
    nodes: tuple
    value: float = 0.0


def elements(loop, rc=1.0):
    # resistors scale by rc and the dac currents follow them; capacitors stay
    full_scale = loop["fs_ratio"]
    i1 = full_scale / loop["r1"] * loop["dac1_ratio"]
    i2 = full_scale / loop["r1"] * loop["dac2_ratio"]
    divider_top = loop["divider_ohm"] * (1 - loop["divider"])
    divider_bottom = loop["divider_ohm"] * loop["divider"]
    found = [
        Element("V", "vin", ("in", "0")),
        Element("R", "r1", ("in", "vg1"), loop["r1"] * rc),
        Element("C", "c1", ("vg1", "v1"), loop["c1"]),
        Element("I", "idac1", ("vg1", "0"), i1 / rc),
        Element("R", "r2", ("v1", "vg2"), loop["r2"] * rc),
        Element("R", "rz", ("vg2", "z2"), loop["rz"] * rc),
        Element("C", "c2", ("z2", "v2"), loop["c2"]),
        Element("I", "idac2", ("0", "vg2"), i2 / rc),
        Element("A", "ota1", ("res", "vg1", "v1")),
        Element("A", "ota2", ("0", "vg2", "v2")),
        Element("R", "rdiv1", ("v2", "res"), divider_top * rc),
    ]
    if loop["divider"] > 0:
        found.append(Element("R", "rdiv2", ("res", "0"), divider_bottom * rc))
    else:
        found.append(Element("V", "vres", ("res", "0")))
    return found


def second_pole(phase_margin):
    """Second pole over the GBW of an amplifier gbw/(s (1 + s/p2)) that gives this phase
    margin in degrees at unity feedback."""
    if not 0 < phase_margin < 90:
        raise ValueError(f"a phase margin of {phase_margin} degrees is not between 0 and 90")
    ratio = np.tan(np.radians(90 - phase_margin))
    return 1 / (ratio * np.sqrt(1 + ratio ** 2))


class StateSpace:
    """dx/dt = a x + b u, node voltages = p x + q u, with u = (vin, dac).

    The currents and voltages are per volt of supply, so every voltage scales with vdd.
    Without gbw the amplifiers are ideal and the states are the capacitor voltages; with
    it each amplifier output is a state too, dv/dt = 2 pi gbw (v+ - v-). With a phase
    margin as well, each amplifier has a second pole p2 from second_pole: an inner state
    takes dw/dt = 2 pi gbw (v+ - v-) and the output follows it, dv/dt = 2 pi p2 (w - v).
    """

    def __init__(self, parts, gbw=None, phase_margin=None):
        nodes = sorted({node for part in parts for node in part.nodes} - {"0"})
        self.nodes = nodes
        index = {node: number for number, node in enumerate(nodes)}
        capacitors = [part for part in parts if part.kind == "C"]
        amplifiers = [part for part in parts if part.kind == "A"]
        sources = [part for part in parts if part.kind == "V"]
        currents = [part for part in parts if part.kind == "I"]
        self.states = [part.name for part in capacitors]
        if gbw is not None:
            self.states += [part.name for part in amplifiers]
        if phase_margin is not None:
            if gbw is None:
                raise ValueError("a phase margin needs a gbw")
            self.states += [f"{part.name}.inner" for part in amplifiers]
        inputs = ["vin", "dac"]

        # unknowns: node voltages, then the branch currents of every voltage-defined branch
        branches = capacitors + amplifiers + sources
        size = len(nodes) + len(branches)
        matrix = np.zeros((size, size))
        from_states = np.zeros((size, len(self.states)))
        from_inputs = np.zeros((size, len(inputs)))

        def stamp_conductance(a, b, g):
            for one, other, sign in ((a, b, 1), (b, a, -1)):
                if one != "0":
                    matrix[index[one], index[one]] += g
                    if other != "0":
                        matrix[index[one], index[other]] -= g

        for part in parts:
            if part.kind == "R":
                stamp_conductance(*part.nodes, 1.0 / part.value)
            elif part.kind == "I":
                # the current part.value * dac flows from the first node through the source to the second
                a, b = part.nodes
                if a != "0":
                    from_inputs[index[a], 1] -= part.value
                if b != "0":
                    from_inputs[index[b], 1] += part.value

        for offset, part in enumerate(branches):
            row = len(nodes) + offset
            if part.kind in ("C", "V"):
                a, b = part.nodes
            else:
                a, b = part.nodes[2], "0"
            # branch current leaves node a and enters node b
            if a != "0":
                matrix[index[a], row] += 1
            if b != "0":
                matrix[index[b], row] -= 1
            if part.kind == "A" and gbw is None:
                # nullor: the output current is free and the inputs are equal
                plus, minus = part.nodes[0], part.nodes[1]
                if plus != "0":
                    matrix[row, index[plus]] += 1
                if minus != "0":
                    matrix[row, index[minus]] -= 1
                continue
            if a != "0":
                matrix[row, index[a]] += 1
            if b != "0":
                matrix[row, index[b]] -= 1
            if part.name == "vin":
                from_inputs[row, 0] = 1.0
            elif part.kind != "V":
                from_states[row, self.states.index(part.name)] = 1.0

        solved_states = np.linalg.solve(matrix, from_states)
        solved_inputs = np.linalg.solve(matrix, from_inputs)
        self.p = solved_states[:len(nodes)]
        self.q = solved_inputs[:len(nodes)]
        self.a = np.zeros((len(self.states), len(self.states)))
        self.b = np.zeros((len(self.states), len(inputs)))
        for part in capacitors:
            row = len(nodes) + branches.index(part)
            state = self.states.index(part.name)
            self.a[state] = solved_states[row] / part.value
            self.b[state] = solved_inputs[row] / part.value
        self.amplifiers = amplifiers
        if gbw is not None:
            for part in amplifiers:
                state = self.states.index(part.name)
                if phase_margin is not None:
                    pole = 2 * np.pi * gbw * second_pole(phase_margin)
                    self.a[state, self.states.index(f"{part.name}.inner")] = pole
                    self.a[state, state] -= pole
                    state = self.states.index(f"{part.name}.inner")
                self.a[state] = 2 * np.pi * gbw * (self.node_row(part.nodes[0]) - self.node_row(part.nodes[1]))
                self.b[state] = 2 * np.pi * gbw * (self.node_input(part.nodes[0]) - self.node_input(part.nodes[1]))

    def node_row(self, node):
        return np.zeros(len(self.states)) if node == "0" else self.p[self.nodes.index(node)]

    def node_input(self, node):
        return np.zeros(2) if node == "0" else self.q[self.nodes.index(node)]

    def output(self, node):
        """Row of p and q giving one node voltage."""
        return self.node_row(node), self.node_input(node)


def spice(loop, rc=1.0, vdd=2.7, gain=1e6):
    """SPICE lines of the loop filter with ideal parts, for the tests' decks.

    Amplifiers are voltage-controlled sources of the given gain; the two DAC
    sources are left to the deck, which drives them from its own comparator.
    Node 0 of the loop is the net vcm here.
    """
    lines = []
    for part in elements(loop, rc):
        nodes = ["vcm" if node == "0" else node for node in part.nodes]
        if part.kind == "R":
            lines.append(f"{part.name} {nodes[0]} {nodes[1]} {part.value:.9g}")
        elif part.kind == "C":
            lines.append(f"{part.name} {nodes[0]} {nodes[1]} {part.value:.9g}")
        elif part.kind == "A":
            lines.append(f"e{part.name} {nodes[2]} vcm {nodes[0]} {nodes[1]} {gain:g}")
        elif part.kind == "V" and part.name != "vin":
            lines.append(f"{part.name} {nodes[0]} {nodes[1]} 0")
        elif part.kind == "I":
            lines.append(f"* {part.name} {nodes[0]} {nodes[1]} {part.value * vdd:.9g} A times the decision")
    return "\n".join(lines) + "\n"
