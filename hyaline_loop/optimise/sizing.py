import math
from dataclasses import dataclass, field

from hyaline_loop.gmid import ota
from hyaline_loop.optimise import reference

# the tables are swept at one 5 um finger, and the kit's models are binned in width
FINGER_UM = 5.0
LEAST_WIDTH_UM = 0.42
WIDTH_GRID_UM = 0.01
# bias of the sizing lookups at tt: VDS of a device that is not a diode, and VSB of the nmos pair
SIZING_VDS = 0.9
PAIR_VSB = 0.5
CASCODE_SHARE = 0.5
SIZING_CORNER = "tt"
SIZING_SUPPLY = 2.7
# the layout draws each Miller capacitor as one MiM unit of at most this side
MILLER_SIDE_UM = 20.0
PAIRS = ("mn1", "mn2", "mp1", "mp2")
SHORT = (0.5, 0.75, 1.0, 1.5, 2.0)
LONG = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)


@dataclass(frozen=True)
class Variable:
    name: str
    low: float = 0.0
    high: float = 0.0
    log: bool = False
    choices: tuple = ()


# gm/ID in 1/V, lengths in um from the tables' grid, currents in uA at tt and 27 C, the Miller side in um
SPACE = (
    Variable("pair_gm_id", 8.0, 18.0), Variable("pair_l", choices=SHORT),
    Variable("tail_l", choices=LONG), Variable("source_l", choices=LONG),
    Variable("bias_p_gm_id", 4.0, 14.0), Variable("bias_n_gm_id", 4.0, 14.0), Variable("bias_l", choices=LONG),
    Variable("mirror_gm_id", 4.0, 16.0), Variable("mirror_l", choices=LONG),
    Variable("cascode_gm_id", 6.0, 18.0), Variable("cascode_l", choices=SHORT),
    Variable("fold_vds", 0.25, 0.7), Variable("cascode_bias_l", choices=(2.0, 3.0, 4.0, 6.0, 8.0)),
    Variable("stack_l", choices=SHORT + (3.0, 4.0)),
    Variable("control_gm_id", 6.0, 18.0), Variable("control_l", choices=SHORT + (3.0, 4.0)),
    Variable("output_gm_id", 6.0, 18.0), Variable("output_l", choices=SHORT),
    Variable("miller_um", 6.0, MILLER_SIDE_UM),
    Variable("ibias_ua", 1.0, 8.0, log=True), Variable("tail_ua", 2.0, 80.0, log=True),
    Variable("control_share", 0.25, 1.5), Variable("stack_ua", 0.5, 8.0, log=True),
    Variable("iq_ua", 5.0, 150.0, log=True), Variable("reference_ratio", choices=(2, 4, 8)),
)


class SizingError(ValueError):
    """Variables that no sizes realise."""


@dataclass
class Design:
    sizes: dict
    reference: reference.Reference
    # gm/ID of each device at tt as sized, for the mismatch estimate
    gm_id: dict = field(default_factory=dict)


def fingers(width, even=False):
    """Total width and finger count, with fingers near FINGER_UM and on the width grid. The layout draws
    a matched pair in common centroid, which needs an even count."""
    width = max(width, LEAST_WIDTH_UM)
    count = 2 * max(1, round(width / FINGER_UM / 2)) if even else max(1, round(width / FINGER_UM))
    finger = max(round(width / count / WIDTH_GRID_UM) * WIDTH_GRID_UM, LEAST_WIDTH_UM)
    return round(finger * count, 4), count


def width_at(table, current, gm_id, length, vds=SIZING_VDS, vsb=0.0):
    try:
        density = table.look_up("ID_W", L=length, VDS=vds, VSB=vsb, GM_ID=gm_id)
    except ValueError as error:
        raise SizingError(str(error)) from None
    return current / density


def gate_at(table, gm_id, length, vds=SIZING_VDS, vsb=0.0):
    try:
        return table.look_up("VGS", L=length, VDS=vds, VSB=vsb, GM_ID=gm_id)
    except ValueError as error:
        raise SizingError(str(error)) from None


def width_on_gate(table, current, vgs, length, vds=SIZING_VDS):
    """Width of a device that carries the current on a gate voltage set by another device."""
    try:
        return current / table.look_up("ID_W", L=length, VDS=vds, VSB=0.0, VGS=vgs)
    except ValueError as error:
        raise SizingError(str(error)) from None


def stack_width(table, current, length, target, lower_body):
    """Common width of two stacked diodes that carry the current with gate-source voltages summing to target.

    lower_body puts the upper device's source on the lower one's gate, as md4 sits on md3; otherwise
    its well is tied to its source, as md2's is."""
    def total(width):
        # a width too narrow for the grid reads as too high a sum
        try:
            first = ota.Device("lower", table, length, width).diode(current)
            return first + ota.Device("upper", table, length, width).diode(current, first if lower_body else 0.0)
        except ValueError:
            return math.inf

    low, high = LEAST_WIDTH_UM, 2000.0
    try:
        if not total(low) > target > total(high):
            raise SizingError(f"no stack width from {low} to {high} um gives {target:.3f} V")
        for _ in range(40):
            middle = math.sqrt(low * high)
            if total(middle) > target:
                low = middle
            else:
                high = middle
            if high / low < 1.001:
                break
    except ValueError as error:
        raise SizingError(str(error)) from None
    return math.sqrt(low * high)


def realise(variables, conditions):
    """Sizes of ota, in the layout of the sizes file, and the reference, from the variables at tt."""
    v = variables
    nfet, pfet = conditions.nfet, conditions.pfet
    ibias, tail, stack, iq = (v[name] * 1e-6 for name in ("ibias_ua", "tail_ua", "stack_ua", "iq_ua"))
    control = v["control_share"] * tail
    fold = tail / 2 + control
    cascode_bias = CASCODE_SHARE * ibias
    widths, lengths, gm_id = {}, {}, {}

    def place(names, width, length, ratio=None):
        for name in names:
            widths[name], lengths[name] = width, length
            if ratio is not None:
                gm_id[name] = ratio

    # pairs
    place(("mn1", "mn2"), width_at(nfet, tail / 2, v["pair_gm_id"], v["pair_l"], vsb=PAIR_VSB), v["pair_l"],
          v["pair_gm_id"])
    place(("mp1", "mp2"), width_at(pfet, tail / 2, v["pair_gm_id"], v["pair_l"]), v["pair_l"], v["pair_gm_id"])

    # bias diodes and every device on their gates
    bias_l = v["bias_l"]
    reference_p = width_at(pfet, ibias, v["bias_p_gm_id"], bias_l, vds=gate_at(pfet, v["bias_p_gm_id"], bias_l))
    reference_n = width_at(nfet, ibias, v["bias_n_gm_id"], bias_l, vds=gate_at(nfet, v["bias_n_gm_id"], bias_l))
    vsg = gate_at(pfet, v["bias_p_gm_id"], bias_l, vds=gate_at(pfet, v["bias_p_gm_id"], bias_l))
    vgs = gate_at(nfet, v["bias_n_gm_id"], bias_l, vds=gate_at(nfet, v["bias_n_gm_id"], bias_l))
    place(("mb0", "mb1"), reference_p, bias_l, v["bias_p_gm_id"])
    place(("mb2",), reference_p * cascode_bias / ibias, bias_l, v["bias_p_gm_id"])
    place(("mb3",), reference_p * stack / ibias, bias_l, v["bias_p_gm_id"])
    place(("mb4",), reference_n, bias_l, v["bias_n_gm_id"])
    place(("mb5",), reference_n * cascode_bias / ibias, bias_l, v["bias_n_gm_id"])
    place(("mb6",), reference_n * stack / ibias, bias_l, v["bias_n_gm_id"])
    place(("mp3",), width_on_gate(pfet, tail, vsg, v["tail_l"]), v["tail_l"])
    place(("mn3",), width_on_gate(nfet, tail, vgs, v["tail_l"]), v["tail_l"])
    place(("mp4", "mp5"), width_on_gate(pfet, fold, vsg, v["source_l"]), v["source_l"])

    # summing stage
    place(("mn4", "mn5"), width_at(nfet, fold, v["mirror_gm_id"], v["mirror_l"]), v["mirror_l"], v["mirror_gm_id"])
    place(("mp6", "mp7"), width_at(pfet, control, v["cascode_gm_id"], v["cascode_l"]), v["cascode_l"],
          v["cascode_gm_id"])
    place(("mn6", "mn7"), width_at(nfet, control, v["cascode_gm_id"], v["cascode_l"]), v["cascode_l"],
          v["cascode_gm_id"])
    # the cascode bias diodes leave fold_vds across the summing sources and the mirror
    fold_vds = v["fold_vds"]
    for diode, cascode, table in (("mc1", "mp7", pfet), ("mc2", "mn7", nfet)):
        target = gate_at(table, v["cascode_gm_id"], v["cascode_l"], vsb=fold_vds) + fold_vds
        place((diode,), width_on_gate(table, cascode_bias, target, v["cascode_bias_l"], vds=target),
              v["cascode_bias_l"])

    # class-ab control, output pair and the stacks that close the translinear loops
    share = control / 2
    output_n = gate_at(nfet, v["output_gm_id"], v["output_l"], vds=SIZING_SUPPLY / 2)
    output_p = gate_at(pfet, v["output_gm_id"], v["output_l"], vds=SIZING_SUPPLY / 2)
    control_n = gate_at(nfet, v["control_gm_id"], v["control_l"], vsb=output_n)
    control_p = gate_at(pfet, v["control_gm_id"], v["control_l"])
    place(("mno",), width_at(nfet, iq, v["output_gm_id"], v["output_l"], vds=SIZING_SUPPLY / 2), v["output_l"],
          v["output_gm_id"])
    place(("mpo",), width_at(pfet, iq, v["output_gm_id"], v["output_l"], vds=SIZING_SUPPLY / 2), v["output_l"],
          v["output_gm_id"])
    place(("mn8", "mn9"), width_at(nfet, share, v["control_gm_id"], v["control_l"], vsb=output_n), v["control_l"],
          v["control_gm_id"])
    place(("mp8", "mp9"), width_at(pfet, share, v["control_gm_id"], v["control_l"]), v["control_l"],
          v["control_gm_id"])
    place(("md3", "md4"), stack_width(nfet, stack, v["stack_l"], control_n + output_n, True), v["stack_l"])
    place(("md1", "md2"), stack_width(pfet, stack, v["stack_l"], control_p + output_p, False), v["stack_l"])

    sizes = {}
    for name in sorted(widths):
        width, count = fingers(widths[name], even=name in PAIRS)
        sizes[name] = {"w": width, "l": lengths[name], "nf": count}
    side = round(v["miller_um"] / WIDTH_GRID_UM) * WIDTH_GRID_UM
    sizes["cmp"] = {"w": round(side, 4), "l": round(side, 4)}
    sizes["cmn"] = dict(sizes["cmp"])
    sizes["bias"] = {"ibias_ua": round(v["ibias_ua"], 4)}

    # the stacks' gm/ID as sized, for the mismatch estimate
    for name, table in (("md3", nfet), ("md1", pfet)):
        device = ota.Device(name, table, sizes[name]["l"], sizes[name]["w"])
        try:
            vgs_stack = device.diode(stack)
            gm_id[name] = device.look("GM_ID", vgs_stack, vgs_stack)
        except ValueError as error:
            raise SizingError(str(error)) from None
    gm_id["md4"], gm_id["md2"] = gm_id["md3"], gm_id["md1"]

    # the reference's replica carries the ota's bias current at the pairs' gm/ID and length
    try:
        found = reference.design_reference(nfet, v["pair_gm_id"], v["pair_l"], ibias, v["reference_ratio"])
    except ValueError as error:
        raise SizingError(str(error)) from None
    width, count = fingers(found.width)
    found = reference.Reference(width, found.length, found.ratio, found.resistor_ohm, found.resistor_l_um,
                                found.current)
    return Design(sizes, found, gm_id)


def gate_area(sizes):
    """Gate area of every device and the area of both Miller capacitors, in um2."""
    gates = sum(entry["w"] * entry["l"] for name, entry in sizes.items() if "nf" in entry)
    capacitors = sum(sizes[name]["w"] * sizes[name]["l"] for name in ("cmp", "cmn"))
    return gates, capacitors
