import argparse
import cmath
import math
import re
import sys
import time
import tomllib
import weakref
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from hyaline_loop import spice
from hyaline_loop.blocks import design
from hyaline_loop.files import BuildError
from hyaline_loop.gmid import lookup, noise
from hyaline_loop.loop import loopfile

LIMITS = "signoff/ctdsm.limits.toml"
LOOP_BENCH = "benches/loop.sp"
BENCH_CAPACITORS = ("cload1", "cvg2", "cload2", "cvcm")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
RAIL_MARGIN = 0.3
# the devices whose drain noise reaches the input: the pairs, the summing sources and the mirror, two of each
NOISY = ("mn1", "mp1", "mp5", "mn5")
# the modulator's signal band, from the lowest tone that the fft bench reads to the band edge
NOISE_BAND_HZ = (1.46e3, 31.25e3)
# a pair's linear range ends where its transconductance has fallen to this share of the small-signal value
LINEAR_SHARE = 0.9

# cap_mim_m3_1 at the kit's cap corners: capacitance per um2 (sw_cap_mim_ca) and the growth of each side
# in um (sw_cap_mim_dw)
MIM = {"typical": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}

NFET = ("mb4", "mb5", "mb6", "mc2", "md3", "md4", "mn1", "mn3", "mn4", "mn5", "mn7", "mn9", "mno")
PFET = ("mb0", "mb1", "mb2", "mb3", "mc1", "md1", "md2", "mp1", "mp3", "mp4", "mp5", "mp7", "mp9", "mpo")

VGS_RANGE = (0.0, 3.6)
SECANT_STEP = 0.05
ITERATIONS = 40
PASSES = 12
NODES_SETTLED = 1e-3
NEWTON_LIMIT = 0.1
SETTLED = 1e-4
PEAK_STEP = 0.04
PEAKS = weakref.WeakKeyDictionary()


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


class Device:
    def __init__(self, name, table, length, width):
        self.name = name
        self.table = table
        self.length = length
        self.width = width

    def look(self, out, vgs, vds, vsb=0.0):
        try:
            return self.table.look_up(out, L=self.length, VDS=vds, VSB=vsb, VGS=vgs)
        except ValueError as error:
            raise ValueError(f"{self.name}: {error}") from None

    def current(self, vgs, vds, vsb=0.0):
        return self.width * self.look("ID_W", vgs, vds, vsb)

    def gate(self, current, vds, vsb=0.0, start=1.0):
        """VGS that carries the current: a Newton step on ln(ID) with gm/ID as its slope, then a secant, since
        the tables hold ln(ID) piecewise linear in VGS."""
        if not current > 0:
            raise ValueError(f"{self.name}: asked to carry {current:.3g} A")
        target = math.log(current / self.width)
        low, high = VGS_RANGE

        def error(vgs):
            return math.log(self.look("ID_W", vgs, vds, vsb)) - target

        v0 = min(max(start, low), high)
        f0 = error(v0)
        if abs(f0) < 1e-6:
            return v0
        v1 = min(max(v0 - f0 / self.look("GM_ID", v0, vds, vsb), low), high)
        if v1 == v0:
            v1 = v0 - SECANT_STEP if v0 == high else v0 + SECANT_STEP
        f1 = error(v1)
        for _ in range(ITERATIONS):
            if abs(f1) < 1e-6:
                return v1
            if f1 == f0:
                break
            v2 = min(max(v1 - f1 * (v1 - v0) / (f1 - f0), low), high)
            if v2 == v1:
                break
            v0, f0, v1, f1 = v1, f1, v2, error(v2)
        raise ValueError(f"{self.name}: no VGS from {low:g} to {high:g} V carries {current:.4g} A at VDS {vds:.3g} V "
                         f"and VSB {vsb:.3g} V")

    def diode(self, current, vsb=0.0, start=None):
        # once at a guess of VDS and once more at the VGS found, since drain and gate are one node
        vgs = self.gate(current, 1.0, vsb) if start is None else start
        return self.gate(current, vgs, vsb, start=vgs)

    def mirror(self, reference, current, vgs, vds=None):
        """Current of a device on the gate of a diode that carries the given current at vgs."""
        if vds is None and self.length == reference.length:
            return current * self.width / reference.width
        return self.current(vgs, vgs if vds is None else vds)

    def small(self, vgs, vds, vsb, current, capacitances=True):
        gm = current * self.look("GM_ID", vgs, vds, vsb)
        gds = gm / self.look("GM_GDS", vgs, vds, vsb)
        gmb = gm * self.look("GMB_GM", vgs, vds, vsb)
        if not capacitances:
            return Small(gm, gds, gmb, 0.0, 0.0, 0.0)
        return Small(gm, gds, gmb, self.width * self.look("CGG_W", vgs, vds, vsb),
                     self.width * self.look("CGD_W", vgs, vds, vsb), self.width * self.look("CDD_W", vgs, vds, vsb))

    def peak(self, vds, vsb=0.0):
        """The highest gm/ID over the VGS range, the weak-inversion ceiling 1 / (n UT).

        It moves little with bias, so it is kept for each table, length and VDS and VSB to 0.1 V."""
        vds, vsb = round(vds, 1), round(vsb, 1)
        kept = PEAKS.setdefault(self.table, {})
        key = (self.length, vds, vsb)
        if key not in kept:
            low, high = VGS_RANGE
            steps = int(round((high - low) / PEAK_STEP))
            kept[key] = max(self.look("GM_ID", low + step * PEAK_STEP, vds, vsb) for step in range(steps + 1))
        return kept[key]


@dataclass(frozen=True)
class Small:
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgd: float
    cdd: float


@dataclass(frozen=True)
class Conditions:
    nfet: object
    pfet: object
    vdd: float
    temp: float
    cap: str = "typical"


@dataclass(frozen=True)
class Use:
    """One place of the ota in the loop bench: the network from its output back to its inverting input."""
    name: str
    load_ohm: float
    load_f: float
    input_ohm: float = math.inf
    feedback_f: float = math.inf
    zero_ohm: float = 0.0
    ground_f: float = 0.0


@dataclass(frozen=True)
class Rail:
    """The swing bench's load: a resistor to vcm and the first DAC's full scale toward the nearer rail."""
    load_ohm: float
    current: float
    margin: float = RAIL_MARGIN


@lru_cache(maxsize=None)
def table(device, process, temp, folder=lookup.FOLDER):
    return lookup.load(device, process, temp, folder)


@lru_cache(maxsize=None)
def noise_tables(corner, folder=noise.FOLDER):
    """The nfet and pfet noise tables of a corner of the specification."""
    if corner not in lookup.CORNERS:
        raise BuildError(f"no corner {corner!r}; the corners are {', '.join(lookup.CORNERS)}")
    process, temp = lookup.CORNERS[corner]
    return noise.load("nfet", process, temp, folder), noise.load("pfet", process, temp, folder)


@lru_cache(maxsize=None)
def specification_corners(limits):
    return {corner["name"]: corner for corner in spice.corners(limits)}


def conditions(corner, vdd, limits=LIMITS, folder=lookup.FOLDER):
    found = specification_corners(str(limits))
    if corner not in found or corner not in lookup.CORNERS:
        raise BuildError(f"no corner {corner!r}; the corners are {', '.join(found)}")
    process, temp = lookup.CORNERS[corner]
    if (found[corner]["process"], found[corner]["temp"]) != (process, temp):
        raise BuildError(f"{limits}: corner {corner} is {found[corner]['process']} at {found[corner]['temp']} C, "
                         f"where the tables take {process} at {temp} C")
    cap = found[corner].get("cap", "typical")
    if cap not in MIM:
        raise BuildError(f"{limits}: corner {corner} has cap = {cap!r}, not one of {', '.join(MIM)}")
    return Conditions(table("nfet", process, temp, folder), table("pfet", process, temp, folder), vdd, temp, cap)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if match is None:
        raise BuildError(f"can't read {text!r} as a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match[1]) * scale.get(match[2], 1.0)


def bench_capacitors(bench=LOOP_BENCH):
    path = Path(bench)
    if not path.is_file():
        raise BuildError(f"{path}: no such bench")
    found = {}
    for line in re.findall(r"^\.param\s+(.*)$", path.read_text(), re.M):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if name in BENCH_CAPACITORS:
                found[name] = spice_number(value)
    missing = [name for name in BENCH_CAPACITORS if name not in found]
    if missing:
        raise BuildError(f"{path}: no .param {', '.join(missing)}")
    return found


def design_value(values, name):
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise BuildError(f"the design values have no positive {name}")
    return float(value)


def uses(values, bench=LOOP_BENCH):
    """The first integrator, the second integrator and the vcm follower, loaded as the loop bench loads them."""
    nets = bench_capacitors(bench)
    r1, c1, r2, c2, rz, divider = (design_value(values, name) for name in
                                   ("r1_ohm", "c1_f", "r2_ohm", "c2_f", "rz_ohm", "divider_ohm"))
    return (Use("int1", load_ohm=r2, load_f=nets["cload1"], input_ohm=r1, feedback_f=c1),
            Use("int2", load_ohm=divider, load_f=nets["cload2"], input_ohm=r2, feedback_f=c2, zero_ohm=rz,
                ground_f=nets["cvg2"]),
            Use("follower", load_ohm=divider, load_f=nets["cvcm"]))


def rail(values, vdd):
    """The swing bench's load with the DAC current at the resistor's nominal value."""
    scale = design_value(values, "fs_ratio") * design_value(values, "dac1_ratio")
    return Rail(design_value(values, "r2_ohm"), scale * vdd / design_value(values, "r1_ohm"))


def size(sizes, device, key):
    entry = sizes.get(device)
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise BuildError(f"the sizes have no positive {device}.{key}")
    return float(value)


def bias_current(sizes):
    return size(sizes, "bias", "ibias_ua") * 1e-6


def devices(sizes, conditions):
    found = {name: Device(name, conditions.nfet, size(sizes, name, "l"), size(sizes, name, "w")) for name in NFET}
    found.update({name: Device(name, conditions.pfet, size(sizes, name, "l"), size(sizes, name, "w"))
                  for name in PFET})
    return found


def mim(sizes, name, cap="typical"):
    area, growth = MIM[cap]
    return area * (size(sizes, name, "w") + growth) * (size(sizes, name, "l") + growth)


@dataclass
class Gates:
    vn: float
    vp: float
    vout: float
    control_n: float
    control_p: float
    output_n: float
    output_p: float


def class_ab(parts, vdd, vout, sink, control, nab, pab_drop, start=None):
    """VGS of mno and VSG of mpo where mn9 and mp9 share the control current and the output sinks `sink`.

    The translinear loops are md3 + md4 = mn9 + mno and md1 + md2 = mp9 + mpo, so nab and the drop
    from vdd to pab fix the sums, and mn9 takes its VSB from the gate of mno."""
    mn9, mp9, mno, mpo = parts["mn9"], parts["mp9"], parts["mno"], parts["mpo"]
    vn, vp = start if start else (nab / 2, pab_drop / 2)
    failed = f"the class-ab loop finds no gate voltages that sink {sink:.3g} A at {vout:.3g} V"
    for _ in range(ITERATIONS):
        vds = vdd - vp - vn
        try:
            i_n9 = mn9.current(nab - vn, vds, vn)
            i_p9 = mp9.current(pab_drop - vp, vds)
            i_no = mno.current(vn, vout)
            i_po = mpo.current(vp, vdd - vout)
        except ValueError as error:
            raise ValueError(f"{failed} ({error})") from None
        share = i_n9 + i_p9 - control
        balance = i_no - i_po - sink
        if abs(share) < SETTLED * control and abs(balance) < SETTLED * max(i_no, i_po):
            return Gates(vn, vp, vout, i_n9, i_p9, i_no, i_po)
        # mn9's source is the gate of mno, so its body effect steepens its side of the loop
        a = -i_n9 * mn9.look("GM_ID", nab - vn, vds, vn) * (1 + mn9.look("GMB_GM", nab - vn, vds, vn))
        b = -i_p9 * mp9.look("GM_ID", pab_drop - vp, vds)
        c = i_no * mno.look("GM_ID", vn, vout)
        d = -i_po * mpo.look("GM_ID", vp, vdd - vout)
        determinant = a * d - b * c
        step_n = (-share * d + balance * b) / determinant
        step_p = (-a * balance + c * share) / determinant
        largest = max(abs(step_n), abs(step_p))
        if largest > NEWTON_LIMIT:
            step_n, step_p = step_n * NEWTON_LIMIT / largest, step_p * NEWTON_LIMIT / largest
        vn, vp = vn + step_n, vp + step_p
    raise ValueError(failed)


def cascode(small, source_conductance):
    """Conductance into the drain of a cascode over a source conductance."""
    return small.gds * source_conductance / (small.gm + small.gmb + small.gds + source_conductance)


@dataclass(frozen=True)
class Bias:
    """A device's operating point as it was solved: VGS, VDS and VSB as magnitudes, and its current."""
    vgs: float
    vds: float
    vsb: float
    current: float


def operating_point(parts, vdd, ibias):
    vcm = vdd / 2

    # bias diodes, each fed again at its feeding device's own VDS once the diode's voltage is known
    vsg_ref = parts["mb0"].diode(ibias)
    branch_n = parts["mb1"].mirror(parts["mb0"], ibias, vsg_ref)
    vgs_ref = parts["mb4"].diode(branch_n)
    branch_n = parts["mb1"].current(vsg_ref, vdd - vgs_ref)
    vgs_ref = parts["mb4"].diode(branch_n, start=vgs_ref)
    feed = parts["mb5"].mirror(parts["mb4"], branch_n, vgs_ref)
    vsg_c1 = parts["mc1"].diode(feed)
    vsg_c1 = parts["mc1"].diode(parts["mb5"].current(vgs_ref, vdd - vsg_c1), start=vsg_c1)
    feed = parts["mb2"].mirror(parts["mb0"], ibias, vsg_ref)
    ncas = parts["mc2"].diode(feed)
    ncas = parts["mc2"].diode(parts["mb2"].current(vsg_ref, vdd - ncas), start=ncas)
    pcas = vdd - vsg_c1
    feed = parts["mb6"].mirror(parts["mb4"], branch_n, vgs_ref)
    vsg_d1 = parts["md1"].diode(feed)
    vsg_d2 = parts["md2"].diode(feed)
    feed = parts["mb6"].current(vgs_ref, vdd - vsg_d1 - vsg_d2)
    pab_drop = parts["md1"].diode(feed, start=vsg_d1) + parts["md2"].diode(feed, start=vsg_d2)
    feed = parts["mb3"].mirror(parts["mb0"], ibias, vsg_ref)
    vgs_d3 = parts["md3"].diode(feed)
    vgs_d4 = parts["md4"].diode(feed, vgs_d3)
    feed = parts["mb3"].current(vsg_ref, vdd - vgs_d3 - vgs_d4)
    vgs_d3 = parts["md3"].diode(feed, start=vgs_d3)
    nab = vgs_d3 + parts["md4"].diode(feed, vgs_d3, start=vgs_d4)

    # pairs, tails and summing stage, each pass on the nodes of the pass before
    nodes = {"tailn": vcm - 0.9, "tailp": vcm + 1.0, "fp2": vdd - 0.4, "fn2": 0.3, "gp": vdd - 1.2, "gn": 0.9}
    ops = {}
    gates = None
    for _ in range(PASSES):
        tailn, tailp, fp2, fn2, gp, gn = (nodes[name] for name in ("tailn", "tailp", "fp2", "fn2", "gp", "gn"))
        tail_n = parts["mn3"].mirror(parts["mb4"], branch_n, vgs_ref, tailn)
        tail_p = parts["mp3"].mirror(parts["mb0"], ibias, vsg_ref, vdd - tailp)
        fold_top = parts["mp5"].mirror(parts["mb0"], ibias, vsg_ref, vdd - fp2)
        fold_mirror = parts["mp4"].mirror(parts["mb0"], ibias, vsg_ref, vdd - fp2)
        control = fold_top - tail_n / 2
        into_mirror = fold_mirror - tail_n / 2 + tail_p / 2
        if not (control > 0 and into_mirror > 0):
            raise ValueError(f"the nmos pair's tail of {tail_n:.3g} A takes the whole fold current of "
                             f"{fold_top:.3g} A")
        vgs_m4 = parts["mn4"].gate(into_mirror, fn2, 0.0, ops["mn4"].vgs if "mn4" in ops else 1.0)
        mirrored = parts["mn5"].current(vgs_m4, fn2)
        lower = mirrored - tail_p / 2
        if not lower > 0:
            raise ValueError(f"the pmos pair's tail of {tail_p:.3g} A takes the whole mirror current")
        solved = {"mn1": (tail_n / 2, fp2 - tailn, tailn), "mp1": (tail_p / 2, tailp - fn2, 0.0),
                  "mp7": (control, fp2 - gp, vdd - fp2), "mn7": (lower, gn - fn2, fn2)}
        for name, (current, vds, vsb) in solved.items():
            vgs = parts[name].gate(current, vds, vsb, ops[name].vgs if name in ops else 1.0)
            ops[name] = Bias(vgs, vds, vsb, current)
        ops["mn4"] = Bias(vgs_m4, fn2, 0.0, into_mirror)
        ops["mn5"] = Bias(vgs_m4, fn2, 0.0, mirrored)
        ops["mp5"] = Bias(vsg_ref, vdd - fp2, 0.0, fold_top)
        ops["mn3"] = Bias(vgs_ref, tailn, 0.0, tail_n)
        ops["mp3"] = Bias(vsg_ref, vdd - tailp, 0.0, tail_p)
        gates = class_ab(parts, vdd, vcm, 0.0, control, nab, pab_drop, gates and (gates.vn, gates.vp))
        moved = {"tailn": vcm - ops["mn1"].vgs, "tailp": vcm + ops["mp1"].vgs, "fp2": pcas + ops["mp7"].vgs,
                 "fn2": ncas - ops["mn7"].vgs, "gp": vdd - gates.vp, "gn": gates.vn}
        settled = max(abs(moved[name] - nodes[name]) for name in nodes) < NODES_SETTLED
        nodes = moved
        if settled:
            break
    else:
        raise ValueError(f"the operating point moves by more than {NODES_SETTLED * 1e3:g} mV after {PASSES} passes")
    return {"vdd": vdd, "vcm": vcm, "vsg_ref": vsg_ref, "vgs_ref": vgs_ref, "nab": nab, "pab_drop": pab_drop,
            "tail_n": tail_n, "tail_p": tail_p, "fold_top": fold_top, "fold_mirror": fold_mirror,
            "mirror_gain": mirrored / into_mirror, "control": control, "ops": ops, "nodes": nodes, "gates": gates}


def first_stage(parts, point, middle=None, gates=None):
    """Small-signal values of the pairs and the summing stage at mid-rail.

    Given those values and the gates of the output pair away from mid-rail, the cascodes, whose drains are
    those gates, are solved again and the rest is kept."""
    ops = point["ops"]
    if middle is None:
        found = {name: parts[name].small(ops[name].vgs, ops[name].vds, ops[name].vsb, ops[name].current)
                 for name in ("mn1", "mp1", "mp5", "mn4", "mn5", "mp7", "mn7")}
    else:
        found = dict(middle)
        vdd, fp2, fn2 = point["vdd"], point["nodes"]["fp2"], point["nodes"]["fn2"]
        for name, vds in (("mp7", fp2 - (vdd - gates.vp)), ("mn7", gates.vn - fn2)):
            op = ops[name]
            vgs = parts[name].gate(op.current, vds, op.vsb, op.vgs)
            found[name] = parts[name].small(vgs, vds, op.vsb, op.current, capacitances=False)
    found["up"] = cascode(found["mp7"], found["mp5"].gds + found["mn1"].gds)
    found["down"] = cascode(found["mn7"], found["mn5"].gds + found["mp1"].gds)
    return found


def output_stage(parts, point, gates, capacitances=True):
    vdd, nab, pab_drop = point["vdd"], point["nab"], point["pab_drop"]
    vds = vdd - gates.vp - gates.vn
    return {"mn9": parts["mn9"].small(nab - gates.vn, vds, gates.vn, gates.control_n, capacitances),
            "mp9": parts["mp9"].small(pab_drop - gates.vp, vds, 0.0, gates.control_p, capacitances),
            "mno": parts["mno"].small(gates.vn, gates.vout, 0.0, gates.output_n, capacitances),
            "mpo": parts["mpo"].small(gates.vp, vdd - gates.vout, 0.0, gates.output_p, capacitances)}


def gate_split(first, output):
    """Signals at the gates of mpo and mno for a unit differential input.

    The nmos pair puts half its current into gp and half, through the mirror, out of gn. The pmos pair
    puts all of its current out of gn. mp9 and mn9 carry the difference between the two gate nodes."""
    gm_n, gm_p = first["mn1"].gm, first["mp1"].gm
    n9, p9 = output["mn9"], output["mp9"]
    forward = p9.gm + p9.gds + n9.gds
    backward = n9.gm + n9.gmb + p9.gds + n9.gds
    top, bottom = -gm_n / 2, gm_n / 2 + gm_p
    # at gp, up vp + forward vp - backward vn = top, and at gn, forward vp - backward vn - down vn = bottom
    a, b, c, d = first["up"] + forward, -backward, forward, -(backward + first["down"])
    determinant = a * d - b * c
    vp = (top * d - b * bottom) / determinant
    vn = (a * bottom - c * top) / determinant
    return vp, vn


def dc_gain(first, output, load_ohm):
    vp, vn = gate_split(first, output)
    conductance = output["mpo"].gds + output["mno"].gds + 1 / load_ohm
    return -(output["mpo"].gm * vp + output["mno"].gm * vn) / conductance


def gain_away(parts, point, first, vout, sink, load_ohm):
    """DC gain with the output at vout sinking `sink` (negative to source), the first stage kept from mid-rail."""
    gates = point["gates"]
    edge = class_ab(parts, point["vdd"], vout, sink, point["control"], point["nab"], point["pab_drop"],
                    (gates.vn, gates.vp))
    return dc_gain(first_stage(parts, point, first, edge), output_stage(parts, point, edge, False), load_ohm)


def gain_at(sizes, conditions, load_ohm, vout, sink, ibias=None):
    """DC gain in dB at one output level and output current, as the swing bench sets them."""
    parts = devices(sizes, conditions)
    point = operating_point(parts, conditions.vdd, bias_current(sizes) if ibias is None else ibias)
    return decibels(gain_away(parts, point, first_stage(parts, point), vout, sink, load_ohm))


def decibels(value):
    return 20 * math.log10(abs(value))


@dataclass(frozen=True)
class Amplifier:
    """The ota folded into three nodes: the cascode sources (fp2 and fn2), the gates of the output pair,
    and the output, with the Miller capacitors from the output to the cascode sources.

    The inverting input's half of each pair reaches fn2 through the summing mirror (mn4 and mn5, on the gate
    node x2), whose pole `mirror_pole` (rad/s) makes a doublet of the input transconductance: a pole there and
    a zero at twice it. Given `nodes`, the gain is solved on the five nodes apart instead (see Nodes), and the
    folded values serve the second-pole estimate only."""
    gm: float
    buffer: float
    buffer_f: float
    gate_g: float
    gate_f: float
    gm_out: float
    out_g: float
    out_f: float
    miller: float
    input_f: float
    mirror_pole: float = math.inf
    nodes: object = None

    def transimpedance(self, s, load):
        y_buffer = self.buffer + s * (self.buffer_f + self.miller)
        y_gate = self.gate_g + s * self.gate_f
        y_out = self.out_g + s * (self.out_f + self.miller) + load
        numerator = self.gm_out * self.buffer - s * self.miller * y_gate
        denominator = (y_buffer * y_gate * y_out - s * s * self.miller ** 2 * y_gate
                       + s * self.miller * self.gm_out * self.buffer)
        return numerator / denominator

    def transconductance(self, s):
        return self.gm * (1 + 1 / (1 + s / self.mirror_pole)) / 2

    def gain(self, s, load):
        """Output voltage over differential input, positive at low frequency."""
        if self.nodes is not None:
            return self.nodes.gain(s, load)
        return self.transconductance(s) * self.transimpedance(s, load)


@dataclass(frozen=True)
class Nodes:
    """The ota on five nodes: fp2 (P), fn2 (N), the output gates gp and gn, and the output.

    For a differential input v the nmos pair draws gm_n v / 2 out of P; the pmos pair draws gm_p v / 2 out of
    N directly, and the inverting halves of both pairs, (gm_n + gm_p) v / 2 at low frequency, are drawn out of N
    by mn5 through the summing mirror. The cascodes mp7 and mn7 carry P and N onto gp and gn, the class-AB pair
    mp9 and mn9 couples gp and gn (forward and backward, as in gate_split), and each Miller capacitor runs from
    the output to its cascode source. The output devices' gate-drain capacitances couple their gates to the
    output.

    The summing mirror's input is a cascoded diode: x2 (the gates of mn4 and mn5, pole x2_pole = gm of mn4
    over its capacitance) and fn1 (the source of mn6, pole fn1_pole = gm of mn6 over its capacitance) close a
    loop of second order, 1 + s / x2_pole + s^2 / (x2_pole fn1_pole). The pmos half enters at fn1; the nmos
    half enters at x2 through fp1 (pole fp1_pole, gm of mp6 over its capacitance) and x1 (pole x1_pole, see
    x1_node), and the loop gives it a zero at fn1_pole."""
    gm_n: float
    gm_p: float
    p_g: float
    p_f: float
    n_g: float
    n_f: float
    casp_gm: float
    casp_gds: float
    casn_gm: float
    casn_gds: float
    forward: float
    backward: float
    gp_g: float
    gp_f: float
    gn_g: float
    gn_f: float
    mpo_gm: float
    mpo_cgd: float
    mno_gm: float
    mno_cgd: float
    out_g: float
    out_f: float
    cmp: float
    cmn: float
    x2_pole: float = math.inf
    fn1_pole: float = math.inf
    fp1_pole: float = math.inf
    x1_pole: float = math.inf
    # wiring between two of the five nodes, as (node, node, F)
    coupled: tuple = ()

    def mirrored(self, s):
        """The current that mn5 draws out of N for a unit differential input."""
        loop = 1 + s / self.x2_pole + s * s / (self.x2_pole * self.fn1_pole)
        nmos = self.gm_n / 2 * (1 + s / self.fn1_pole) / (1 + s / self.fp1_pole) / (1 + s / self.x1_pole)
        return (nmos + self.gm_p / 2) / loop

    def gain(self, s, load):
        matrix = np.zeros((5, 5), dtype=complex)
        p, n, gp, gn, out = range(5)
        matrix[p, p] = self.p_g + self.casp_gm + self.casp_gds + s * (self.p_f + self.cmp)
        matrix[p, gp] = -self.casp_gds
        matrix[p, out] = -s * self.cmp
        matrix[n, n] = self.n_g + self.casn_gm + self.casn_gds + s * (self.n_f + self.cmn)
        matrix[n, gn] = -self.casn_gds
        matrix[n, out] = -s * self.cmn
        matrix[gp, p] = -(self.casp_gm + self.casp_gds)
        matrix[gp, gp] = self.casp_gds + self.gp_g + self.forward + s * (self.gp_f + self.mpo_cgd)
        matrix[gp, gn] = -self.backward
        matrix[gp, out] = -s * self.mpo_cgd
        matrix[gn, n] = -(self.casn_gm + self.casn_gds)
        matrix[gn, gp] = -self.forward
        matrix[gn, gn] = self.casn_gds + self.gn_g + self.backward + s * (self.gn_f + self.mno_cgd)
        matrix[gn, out] = -s * self.mno_cgd
        matrix[out, p] = -s * self.cmp
        matrix[out, n] = -s * self.cmn
        matrix[out, gp] = self.mpo_gm - s * self.mpo_cgd
        matrix[out, gn] = self.mno_gm - s * self.mno_cgd
        matrix[out, out] = (self.out_g + load + s * (self.out_f + self.cmp + self.cmn + self.mpo_cgd
                                                      + self.mno_cgd))
        index = {"fp2": p, "fn2": n, "gp": gp, "gn": gn}
        for first_node, second_node, capacitance in self.coupled:
            i, j = index[first_node], index[second_node]
            matrix[i, i] += s * capacitance
            matrix[j, j] += s * capacitance
            matrix[i, j] -= s * capacitance
            matrix[j, i] -= s * capacitance
        # currents into each node for a unit differential input
        drive = np.array([-self.gm_n / 2, -self.gm_p / 2 - self.mirrored(s), 0, 0, 0], dtype=complex)
        return complex(np.linalg.solve(matrix, drive)[out])


def mirror_pole(first, output, wiring_f=0.0, x1_wiring_f=0.0):
    """gm of mn4 over the capacitance of x2, in rad/s. x2 carries the gates of mn4 and mn5, the drains of
    mn6 and mp8 and the source of mn8, which are the twins of mn7, mp9 and mn9, and its wiring. x1 follows it
    through the floating source, which adds x1's capacitance times gm of mn8 over gm of mp8 (see x1_node)."""
    mn4, mn5, mn7 = first["mn4"], first["mn5"], first["mn7"]
    mp9, mn9 = output["mp9"], output["mn9"]
    _, follows_f = x1_node(first, output, x1_wiring_f)
    return mn4.gm / (mn4.cgg + mn5.cgg + mn7.cdd + mp9.cdd + mn9.cgg - mn9.cgd + wiring_f + follows_f)


def x1_node(first, output, wiring_f=0.0):
    """The node x1 above the summing mirror: the drains of mp6 and mn8 and the source of mp8, the twins of
    mp7, mn9 and mp9, and its wiring. mp6 feeds it the nmos pair's inverting half, and the floating source
    mp8 and mn8 passes gm(mp8) v(x1) - gm(mn8) v(x2) on to x2. Solved at x1, the current reaching x2 is the
    fed one over 1 + s C / gm(mp8), less s C gm(mn8) / gm(mp8) v(x2) below that pole. Returns the pole in rad/s
    and the capacitance that x2 sees through it."""
    mp7, mp9, mn9 = first["mp7"], output["mp9"], output["mn9"]
    capacitance = mp7.cdd + mn9.cdd + mp9.cgg + wiring_f
    return mp9.gm / capacitance, capacitance * (mn9.gm + mn9.gmb) / mp9.gm


def nodes(first, output, cmp, cmn, wiring=None):
    """The five-node model's values. A gate node has no conductance to ground: its cascode and the class-AB
    pair are all that load it. With `wiring` (see the module wiring) the layout's wiring capacitance is added
    at each node, its couplings from the output to fp2, fn2, gp and gn join the Miller and gate-drain
    capacitors, and the other couplings between the five nodes are kept as they are."""
    mp7, mn7, mp5, mn5, mn1, mp1 = (first[name] for name in ("mp7", "mn7", "mp5", "mn5", "mn1", "mp1"))
    mpo, mno, mp9, mn9 = (output[name] for name in ("mpo", "mno", "mp9", "mn9"))
    at = wiring.at if wiring is not None else (lambda node: 0.0)
    between = wiring.between if wiring is not None else (lambda first_node, second_node: 0.0)
    # mn6, mp6, mp2, mn2 and mp4 are the twins of mn7, mp7, mp1, mn1 and mp5, at the same currents
    fn1_f = first["mn4"].cdd + mp1.cdd + mn7.cgg + at("fn1")
    fp1_f = mp5.cdd + mn1.cdd + mp7.cgg + at("fp1")
    coupled = tuple((first_node, second_node, between(first_node, second_node))
                    for first_node, second_node in (("fp2", "fn2"), ("fp2", "gp"), ("fp2", "gn"), ("fn2", "gp"),
                                                    ("fn2", "gn"), ("gp", "gn")))
    return Nodes(x2_pole=mirror_pole(first, output, at("x2"), at("x1")), x1_pole=x1_node(first, output, at("x1"))[0],
                 fn1_pole=(mn7.gm + mn7.gmb) / fn1_f,
                 fp1_pole=(mp7.gm + mp7.gmb) / fp1_f, gm_n=mn1.gm, gm_p=mp1.gm,
                 p_g=mp5.gds + mn1.gds, p_f=mp5.cdd + mn1.cdd + mp7.cgg + at("fp2"),
                 n_g=mn5.gds + mp1.gds, n_f=mn5.cdd + mp1.cdd + mn7.cgg + at("fn2"),
                 casp_gm=mp7.gm + mp7.gmb, casp_gds=mp7.gds, casn_gm=mn7.gm + mn7.gmb, casn_gds=mn7.gds,
                 forward=mp9.gm + mp9.gds + mn9.gds, backward=mn9.gm + mn9.gmb + mp9.gds + mn9.gds,
                 gp_g=0.0, gp_f=mpo.cgg - mpo.cgd + mp7.cdd + mn9.cdd + mp9.cgg + at("gp"),
                 gn_g=0.0, gn_f=mno.cgg - mno.cgd + mn7.cdd + mp9.cdd + mn9.cgg + at("gn"),
                 mpo_gm=mpo.gm, mpo_cgd=mpo.cgd + between("gp", "out"), mno_gm=mno.gm,
                 mno_cgd=mno.cgd + between("gn", "out"), out_g=mpo.gds + mno.gds,
                 out_f=mpo.cdd - mpo.cgd + mno.cdd - mno.cgd + at("out"), cmp=cmp + between("fp2", "out"),
                 cmn=cmn + between("fn2", "out"), coupled=coupled)


def amplifier(first, output, vp_per_vn):
    k = vp_per_vn
    mp7, mn7, mp5, mn5, mn1, mp1 = (first[name] for name in ("mp7", "mn7", "mp5", "mn5", "mn1", "mp1"))
    mpo, mno, mp9, mn9 = (output[name] for name in ("mpo", "mno", "mp9", "mn9"))
    return {"mirror_pole": mirror_pole(first, output),
            "gm": mn1.gm + mp1.gm,
            "buffer": mp7.gm + mp7.gmb + mn7.gm + mn7.gmb,
            "buffer_f": mp5.cdd + mn1.cdd + mp7.cgg + mn5.cdd + mp1.cdd + mn7.cgg,
            "gate_g": first["up"] * k + first["down"],
            "gate_f": (mpo.cgg + mp7.cdd + mn9.cdd + mp9.cgg) * k + mno.cgg + mn7.cdd + mp9.cdd + mn9.cgg,
            "gm_out": mpo.gm * k + mno.gm,
            "out_g": mpo.gds + mno.gds,
            "out_f": mpo.cdd + mno.cdd,
            # the inverting input's pair gates see half their gate-source swing and all of the gate-drain
            "input_f": (mn1.cgg + mn1.cgd + mp1.cgg + mp1.cgd) / 2}


def folded(first, output, cmp, cmn, wiring=None):
    """The Amplifier of one operating point, with its five-node model and, given, the layout's wiring; the
    wiring of inm loads the inverting input."""
    vp, vn = gate_split(first, output)
    values = amplifier(first, output, vp / vn)
    if wiring is not None:
        values["input_f"] += wiring.at("inm")
    return Amplifier(miller=cmp + cmn, nodes=nodes(first, output, cmp, cmn, wiring), **values)


def network(use, amplifier, s):
    """The fraction of the output that reaches the inverting input, and the admittance that loads the output."""
    ground = 1 / use.input_ohm + s * (use.ground_f + amplifier.input_f)
    feedback = use.zero_ohm + (1 / (s * use.feedback_f) if math.isfinite(use.feedback_f) else 0.0)
    share = 1 / (1 + feedback * ground)
    return share, 1 / use.load_ohm + s * use.load_f + ground * share


def return_ratio(amplifier, use, frequency):
    s = 2j * math.pi * frequency
    share, load = network(use, amplifier, s)
    return amplifier.gain(s, load) * share


def crossover(amplifier, use, gbw):
    """The last unity crossing of the return ratio and the phase margin there."""
    high = 64 * gbw
    if abs(return_ratio(amplifier, use, high)) >= 1:
        raise ValueError(f"{use.name}: the loop gain is still above one at {high:.3g} Hz")
    low = high
    for _ in range(30):
        low /= 2
        if abs(return_ratio(amplifier, use, low)) >= 1:
            break
    else:
        raise ValueError(f"{use.name}: the loop gain never reaches one")
    for _ in range(24):
        middle = math.sqrt(low * high)
        if abs(return_ratio(amplifier, use, middle)) >= 1:
            low = middle
        else:
            high = middle
    frequency = math.sqrt(low * high)
    phase = math.degrees(cmath.phase(return_ratio(amplifier, use, frequency)))
    return frequency, 180 + phase if phase <= 0 else phase - 180


def second_pole(amplifier, use):
    """The lower of the two poles above the dominant one, for the feedback network's capacitance at high
    frequency with rz left out. A complex pair is given by its magnitude."""
    ground_f = use.ground_f + amplifier.input_f
    if math.isfinite(use.feedback_f):
        network_f = use.feedback_f * ground_f / (use.feedback_f + ground_f)
    else:
        network_f = ground_f
    a = amplifier
    out_g = a.out_g + 1 / use.load_ohm
    out_f = a.out_f + use.load_f + network_f + a.miller
    # the cubic's upper terms: d1 s + d2 s^2 + d3 s^3, with the dominant root left out
    d1 = (a.buffer * (a.gate_g * out_f + a.gate_f * out_g) + (a.buffer_f + a.miller) * a.gate_g * out_g
          + a.miller * a.gm_out * a.buffer)
    d2 = (a.buffer * a.gate_f * out_f + (a.buffer_f + a.miller) * (a.gate_g * out_f + a.gate_f * out_g)
          - a.miller ** 2 * a.gate_g)
    d3 = (a.buffer_f + a.miller) * a.gate_f * out_f - a.miller ** 2 * a.gate_f
    discriminant = d2 * d2 - 4 * d3 * d1
    if discriminant < 0:
        return math.sqrt(d1 / d3) / (2 * math.pi)
    return (d2 - math.sqrt(discriminant)) / (2 * d3) / (2 * math.pi)


def slew_rates(tail_n, tail_p, fold_top, fold_mirror, mirror_gain, cp, cn):
    """Rising and falling slew rates, with the whole of each tail steered to one side.

    The gate nodes hold still while slewing, so mp7 and mn7 carry equal currents, and the Miller
    capacitors take the rest. Where that leaves a branch below zero, the rate falls to what the
    other branch alone can charge its capacitor at."""
    # rising: mp7 carries top + cp S and mn7 bottom - cn S
    top, bottom = fold_top - tail_n, mirror_gain * (fold_mirror + tail_p)
    rise = (bottom - top) / (cp + cn) if top * cn + bottom * cp >= 0 else bottom / cn
    # falling: mp7 carries top - cp S and mn7 bottom + cn S, and mp6 runs dry below zero
    top, bottom = fold_top, mirror_gain * max(fold_mirror - tail_n, 0.0) - tail_p
    fall = (top - bottom) / (cp + cn) if top * cn + bottom * cp >= 0 else top / cp
    return rise, fall


def noise_factor(gm_id, peak, temp):
    """n gamma of the channel's thermal noise, 4kT n gamma gm, in the EKV form with n UT = 1 / (gm/ID peak)."""
    ut = thermal_voltage(temp)
    charge = max(peak / gm_id - 1, 0.0)
    return (0.5 + 2 * charge / 3) / (1 + charge) / (ut * peak)


def linear_range(gm_id, peak, share=LINEAR_SHARE):
    """Differential input at which a pair's transconductance has fallen to `share` of its small-signal value.

    In EKV form each side carries q^2 + q and sits at 2q + ln q over n UT, so the pair's transconductance goes
    as 2 q1 q2 / (q1 + q2) at a fixed tail. n UT is taken as 1 / (gm/ID peak)."""
    if not 0 < share < 1:
        raise ValueError(f"a share of {share} is not between 0 and 1")
    # the peak is kept at VDS and VSB rounded to 0.1 V, so a pair at the peak can read just above it
    start = max(peak / gm_id - 1, 1e-3)
    half = start * start + start

    def other(q):
        rest = 2 * half - q * q - q
        return 2 * rest / (1 + math.sqrt(1 + 4 * rest))

    low, high = start, (math.sqrt(1 + 8 * half) - 1) / 2
    for _ in range(60):
        middle = (low + high) / 2
        q2 = other(middle)
        if 2 * middle * q2 / (middle + q2) > share * start:
            low = middle
        else:
            high = middle
    q1 = (low + high) / 2
    q2 = other(q1)
    return (2 * (q1 - q2) + math.log(q1 / q2)) / peak


def band_noise(parts, ops, first, gm, tables, low=NOISE_BAND_HZ[0], high=NOISE_BAND_HZ[1]):
    """Input-referred rms noise in volts from low to high: the drain noise of both halves of each pair, of the
    summing sources and of the mirror, thermal and flicker from the noise tables at each device's gm/ID and
    length, over the transconductance of both pairs squared."""
    nfet, pfet = tables

    def density(frequencies):
        total = 0.0
        for name in NOISY:
            op, table = ops[name], nfet if name in NFET else pfet
            total = total + 2 * table.density(parts[name].length, first[name].gm / op.current, op.current,
                                              frequencies)
        return total / gm ** 2

    return math.sqrt(noise.band(density, low, high))


def excursion(slope, crossover):
    """Virtual-ground swing of an integrator whose output ramps at `slope`, with a one-pole amplifier whose loop
    gain crosses unity at `crossover`."""
    return slope / (2 * math.pi * crossover)


def spike(step, output):
    """The first virtual ground's jump at a DAC edge before the first stage answers: the current step through
    c1 into the output pair's transconductance."""
    return step / (output["mpo"].gm + output["mno"].gm)


def least(figures):
    """The use with the least phase margin."""
    return min(figures, key=lambda name: figures[name]["phase_margin_deg"])


def evaluate(sizes, conditions, uses, rail, ibias=None, slopes=None, wiring=None, noise_tables=None):
    """The ota's hand figures at one corner and supply, in SI units; given the noise tables of the corner's
    nfet and pfet, the input-referred noise in band too."""
    parts = devices(sizes, conditions)
    vdd, temp = conditions.vdd, conditions.temp
    ibias = bias_current(sizes) if ibias is None else ibias
    if not ibias > 0:
        raise BuildError(f"a bias current of {ibias!r} A is not positive")
    point = operating_point(parts, vdd, ibias)
    ops, gates, vcm = point["ops"], point["gates"], point["vcm"]
    first = first_stage(parts, point)
    output = output_stage(parts, point, gates)
    cp, cn = mim(sizes, "cmp", conditions.cap), mim(sizes, "cmn", conditions.cap)

    # dc gain at mid-rail, and 0.3 V from each rail carrying the DAC current and the load resistor's
    gain = dc_gain(first, output, rail.load_ohm)
    rails = {}
    for side, vout, sink in (("low", rail.margin, rail.current + (vcm - rail.margin) / rail.load_ohm),
                             ("high", vdd - rail.margin, -rail.current - (vdd - rail.margin - vcm) / rail.load_ohm)):
        rails[side] = gain_away(parts, point, first, vout, sink, rail.load_ohm)

    # loop gain in each use
    amplified = folded(first, output, cp, cn, wiring)
    gbw = amplified.gm / (2 * math.pi * amplified.miller)
    each = {}
    for use in uses:
        frequency, margin = crossover(amplified, use, gbw)
        each[use.name] = {"crossover_hz": frequency, "phase_margin_deg": margin,
                          "second_pole_hz": second_pole(amplified, use)}
        if slopes and use.name in slopes:
            each[use.name]["excursion_v"] = excursion(slopes[use.name], frequency)

    rise, fall = slew_rates(point["tail_n"], point["tail_p"], point["fold_top"], point["fold_mirror"],
                            point["mirror_gain"], cp, cn)

    # thermal noise of the pairs, of the folding sources mp4 and mp5 and of the mirror mn4 and mn5
    peaks, density = {}, 0.0
    for name in NOISY:
        op = ops[name]
        peaks[name] = parts[name].peak(op.vds, op.vsb)
        density += 2 * noise_factor(first[name].gm / op.current, peaks[name], temp) * first[name].gm
    noise = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * density) / amplified.gm
    band = None if noise_tables is None else band_noise(parts, ops, first, amplified.gm, noise_tables)

    tail_n, tail_p = ops["mn3"], ops["mp3"]
    return {"gm_n_a_per_v": first["mn1"].gm, "gm_p_a_per_v": first["mp1"].gm, "gm_a_per_v": amplified.gm,
            "gbw_hz": gbw, "gain_db": decibels(gain), "gain_low_db": decibels(rails["low"]),
            "gain_high_db": decibels(rails["high"]), "slew_rise_v_per_s": rise, "slew_fall_v_per_s": fall,
            "iq_a": gates.output_p, "noise_v_per_rthz": noise, "noise_band_v": band,
            "spike_v": spike(2 * rail.current, output),
            "linear_n_v": linear_range(first["mn1"].gm / ops["mn1"].current, peaks["mn1"]),
            "linear_p_v": linear_range(first["mp1"].gm / ops["mp1"].current, peaks["mp1"]),
            "headroom_n_v": tail_n.vds - parts["mn3"].look("VDSAT", tail_n.vgs, tail_n.vds),
            "headroom_p_v": tail_p.vds - parts["mp3"].look("VDSAT", tail_p.vgs, tail_p.vds),
            "tail_n_a": tail_n.current, "tail_p_a": tail_p.current,
            "uses": each, "phase_margin_deg": each[least(each)]["phase_margin_deg"], "least_use": least(each)}


def rows(sizes, values, slope, against=None, biases=None):
    """Hand figures at every corner and supply of the specification, or at each point of the sign-off figures
    with their DAC current, and the time that each evaluation took the first time and again. `slope` is the
    first integrator's largest output slope at 3.6 V, and the loop's voltages scale with the supply. `biases`
    gives the bias current of each corner in A, where the sizes file's one current is not to be used."""
    points = against or [{"corner": corner, "vdd": vdd} for corner in specification_corners(LIMITS)
                         for vdd in (2.7, 3.6)]
    found, times = [], {"first": [], "again": []}
    for point in points:
        vdd = point["vdd"]
        load = rail(values, vdd) if "idac_ua" not in point else Rail(values["r2_ohm"], point["idac_ua"] * 1e-6)
        conditions_at = conditions(point["corner"], vdd)
        bias = biases[point["corner"]] if biases else None
        for kind in times:
            start = time.perf_counter()
            hand = evaluate(sizes, conditions_at, uses(values), load, ibias=bias, slopes={"int1": slope * vdd / 3.6})
            times[kind].append(time.perf_counter() - start)
        middle = vdd - 1.3
        hand["gain_low_1v3_db"] = gain_at(sizes, conditions_at, load.load_ohm, 1.3,
                                          load.current + (vdd / 2 - 1.3) / load.load_ohm, bias)
        hand["gain_high_1v3_db"] = gain_at(sizes, conditions_at, load.load_ohm, middle,
                                           -load.current - (middle - vdd / 2) / load.load_ohm, bias)
        found.append((point, hand))
    return found, times


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hyaline_loop.gmid.ota",
                                     description="the ota's hand figures at every corner and supply")
    parser.add_argument("--sizes", default="sizes/ota.toml")
    parser.add_argument("--design", default="build/netlist/design.spice", help="the design parameter file")
    parser.add_argument("--loop", default="sizes/ctdsm.loop.toml", help="the loop file, for the integrator's slope")
    parser.add_argument("--against", help="a file of sign-off figures to print beside the hand ones")
    parser.add_argument("--reference", default="sizes/bias.reference.toml",
                        help="the reference whose current at each corner biases the ota, without --against")
    args = parser.parse_args(argv)
    try:
        with open(args.sizes, "rb") as handle:
            sizes = tomllib.load(handle)
        values = design.read(args.design)
        limits = loopfile.read(args.loop)["limits"]
        if limits["supply_v"] != 3.6:
            raise BuildError(f"{args.loop}: the slopes are at {limits['supply_v']} V, not 3.6 V")
        against = None
        if args.against:
            with open(args.against, "rb") as handle:
                against = tomllib.load(handle)["point"]
        biases = None
        if not against:
            with open(args.reference, "rb") as handle:
                currents = tomllib.load(handle)["current_ua"]
            biases = {corner: float(currents[corner]) * 1e-6 for corner in specification_corners(LIMITS)}
        found, times = rows(sizes, values, max(limits["slope1_v_per_s"]), against, biases)
    except (OSError, KeyError, tomllib.TOMLDecodeError, BuildError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if against:
        print("| Corner | vdd (V) | GBW (MHz) | Gain 1.3 V above vss (dB) | Gain 1.3 V below vdd | "
              "Gain 0.3 V above vss | Gain 0.3 V below vdd | Iq (uA) | PM first integrator (deg) | "
              "PM second integrator | PM follower |")
        print("|---|---|---|---|---|---|---|---|---|---|---|")
        for point, hand in found:
            margins = [f"{hand['uses'][name]['phase_margin_deg']:.1f} / {point[key]:.1f}" for name, key in
                       (("int1", "pm_int1_deg"), ("int2", "pm_int2_deg"), ("follower", "pm_follower_deg"))]
            gbw = f"{hand['gbw_hz'] / 1e6:.2f} / {point['ugf_hz'] / 1e6:.2f}"
            print(f"| {point['corner']} | {point['vdd']:g} | {gbw} | "
                  + " | ".join(f"{hand[name]:.1f} / {point[name]:.1f}" for name in
                               ("gain_low_1v3_db", "gain_high_1v3_db", "gain_low_db", "gain_high_db"))
                  + f" | {hand['iq_a'] * 1e6:.2f} / {point['iq_ua']:.2f} | " + " | ".join(margins) + " |")
    else:
        print(f"each corner biased at the current of {args.reference}")
        print("| Corner | vdd (V) | gm n, p (uA/V) | GBW (MHz) | Gain (dB) | 0.3 V above vss | 0.3 V below vdd | "
              "Iq (uA) | PM (deg) | Second pole (MHz) | Slew up, down (V/us) | Noise (nV/rtHz) | "
              "Linear range n, p (mV) | Excursion (mV) | Tail headroom n, p (mV) |")
        print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
        for point, hand in found:
            least_use = hand["uses"][hand["least_use"]]
            print(f"| {point['corner']} | {point['vdd']:g} | {hand['gm_n_a_per_v'] * 1e6:.1f}, "
                  f"{hand['gm_p_a_per_v'] * 1e6:.1f} | {hand['gbw_hz'] / 1e6:.2f} | {hand['gain_db']:.1f} | "
                  f"{hand['gain_low_db']:.1f} | {hand['gain_high_db']:.1f} | {hand['iq_a'] * 1e6:.2f} | "
                  f"{least_use['phase_margin_deg']:.1f} ({hand['least_use']}) | "
                  f"{least_use['second_pole_hz'] / 1e6:.1f} | {hand['slew_rise_v_per_s'] / 1e6:.2f}, "
                  f"{hand['slew_fall_v_per_s'] / 1e6:.2f} | {hand['noise_v_per_rthz'] * 1e9:.1f} | "
                  f"{hand['linear_n_v'] * 1e3:.1f}, {hand['linear_p_v'] * 1e3:.1f} | "
                  f"{hand['uses']['int1']['excursion_v'] * 1e3:.1f} | "
                  f"{hand['headroom_n_v'] * 1e3:.0f}, {hand['headroom_p_v'] * 1e3:.0f} |")
    first, again = (1e3 * sum(times[kind]) / len(times[kind]) for kind in ("first", "again"))
    print(f"one evaluation: {first:.1f} ms the first time at a corner and supply, {again:.1f} ms again, "
          f"mean of {len(times['first'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
