import math
from dataclasses import dataclass

from scipy import optimize

from hyaline_loop.blocks import design
from hyaline_loop.gmid import ota

# res_xhigh_po at the kit's res corners: sheet resistance in ohm per square and the scale of its heads.
# ngspice applies the model's temperature coefficient to the heads only and drops it on the body, so a
# corner's resistance is taken from its res corner alone, as the sign-off simulates it
SHEET = {"typical": (2000.0, 1.0), "high": (2300.0, 1.125), "low": (1700.0, 0.875)}
# the integrating capacitor's MiM unit is not drawn yet; a square of this side is taken for c1 and its copy
C1_UNIT_UM = design.C1_UNIT_UM
LEAST_VDS = 0.1


def xhigh_resistance(length, width, res="typical"):
    sheet, heads = SHEET[res]
    effective = width - design.WIDTH_LOSS_UM
    body = sheet * (length - design.LENGTH_LOSS_UM) / effective
    return body + 2 * heads * design.HEAD_OHM_UM / (effective + design.HEAD_WIDTH_UM)


def corner_passives(corner, limits=ota.LIMITS):
    found = ota.specification_corners(str(limits))[corner]
    res, cap = found.get("res", "typical"), found.get("cap", "typical")
    if res not in SHEET or cap not in ota.MIM:
        raise ValueError(f"{limits}: corner {corner} has res {res!r} and cap {cap!r}")
    return res, cap


def mim_ratio(cap, side=C1_UNIT_UM):
    area, growth = ota.MIM[cap]
    typical_area, typical_growth = ota.MIM["typical"]
    return area * (side + growth) ** 2 / (typical_area * (side + typical_growth) ** 2)


def r1_at(res, r1_ohm=100e3):
    """r1 at a res corner, drawn at its width for its nominal value."""
    return xhigh_resistance(design.xhigh_length(r1_ohm, design.R1_WIDTH_UM), design.R1_WIDTH_UM, res)


def rc(corner, limits=ota.LIMITS, r1_ohm=100e3):
    """r1 times c1 at the corner over their nominal product, from the kit's res and cap corners."""
    res, cap = corner_passives(corner, limits)
    return r1_at(res, r1_ohm) / r1_at("typical", r1_ohm) * mim_ratio(cap)


@dataclass(frozen=True)
class Reference:
    """A beta multiplier: the replica m1 as a diode, m2 of `ratio` times its width with the resistor in its
    source, and a one-to-one pmos mirror above them. Both nmos have the input pairs' length. The mirror is
    cascoded so that m2's drain sits at m1's, which takes the supply out of the current; with m2's drain
    one VSG below vdd, the short replica's DIBL moved the current by 17% from 2.7 to 3.6 V."""
    width: float
    length: float
    ratio: int
    resistor_ohm: float
    resistor_l_um: float
    current: float


def replica_gate(table, width, length, current, vsb=0.0):
    device = ota.Device("replica", table, length, width)
    return device.diode(current, vsb)


def degenerated_gate(table, width, length, current, vds, vsb):
    device = ota.Device("degenerated", table, length, width)
    return device.gate(current, vds, vsb)


def design_reference(nfet, gm_id, length, current, ratio):
    """Sizes at tt: m1 at the pairs' gm/ID and length, and the resistor that closes the loop at `current`."""
    width = current / nfet.look_up("ID_W", L=length, VDS=1.0, VSB=0.0, GM_ID=gm_id)
    vgs1 = replica_gate(nfet, width, length, current)
    # the source of m2 sits at I R, which sets its body effect, so the drop is found twice
    drop = 0.0
    for _ in range(4):
        vds = max(vgs1 - drop, LEAST_VDS)
        vgs2 = degenerated_gate(nfet, ratio * width, length, current, vds, drop)
        drop = vgs1 - vgs2
        if not drop > 0:
            raise ValueError(f"a ratio of {ratio} leaves no drop across the reference resistor")
    resistor = drop / current
    resistor_l = design.xhigh_length(resistor, design.R1_WIDTH_UM)
    return Reference(width, length, ratio, resistor, resistor_l, current)


def current_at(reference, nfet, res):
    """The loop current at a corner: vgs1 - vgs2 = I R, with R from the corner's sheet resistance."""
    resistor = xhigh_resistance(reference.resistor_l_um, design.R1_WIDTH_UM, res)

    def excess(current):
        drop = current * resistor
        vgs1 = replica_gate(nfet, reference.width, reference.length, current)
        vds = max(vgs1 - drop, LEAST_VDS)
        return vgs1 - degenerated_gate(nfet, reference.ratio * reference.width, reference.length, current, vds,
                                       drop) - drop

    # the excess is positive below the operating current and negative above it
    low, high = reference.current / 4, reference.current * 4
    if not (excess(low) > 0 > excess(high)):
        raise ValueError(f"the reference finds no current from {low:.3g} to {high:.3g} A")
    return math.exp(optimize.brentq(lambda logarithm: excess(math.exp(logarithm)), math.log(low), math.log(high),
                                    xtol=1e-7))
