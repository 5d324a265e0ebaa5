"""Mismatch coefficients of the two thick-oxide devices from a seeded Monte Carlo of single devices.

Each area is 40 instances on shared terminals in one ngspice run of the kit's mismatch
corner, whose draws differ from instance to instance. The threshold comes from the
operating point, and the current factor from the drain current less what the threshold
explains: dbeta/beta = dID/ID + (gm/ID) dVt. Both coefficients are Pelgrom's, for the
difference of a pair: sigma(dVt) = Avt/sqrt(WL), sigma(dbeta/beta) = Abeta/sqrt(WL).
"""
import math
from pathlib import Path

import numpy as np

from hyaline_loop import spice
from hyaline_loop.files import BuildError, write_whole
from hyaline_loop.gmid import sweep

SAMPLES = 40
SEED = 20261223
# two areas of one width, W by L in um
AREAS = ((5.0, 1.0), (5.0, 8.0))
# strong inversion, in saturation
VGS = 1.8
VDS = 1.8
PROCESS = "tt_mm"
TEMP = 27


def deck(device, kit=sweep.KIT):
    sign = -1 if device == "pfet" else 1
    model = sweep.DEVICES[device]
    # the seed of the kit's mismatch draws goes in the deck; ngspice's rndseed variable does not reach them
    lines = [f"* mismatch of {model}", f".option seed={SEED + list(sweep.DEVICES).index(device)}",
             f".lib {sweep.library(kit)} {PROCESS}", f".temp {TEMP}",
             f"vg g 0 {sign * VGS:g}", f"vd d 0 {sign * VDS:g}", "vb b 0 0"]
    for area, (width, length) in enumerate(AREAS):
        for sample in range(SAMPLES):
            lines.append(f"x{area}_{sample} d g 0 b {model} w={width:g} l={length:g} nf=1")
    lines += [".control", "op"]
    for area in range(len(AREAS)):
        for sample in range(SAMPLES):
            inner = f"@m.x{area}_{sample}.m{model}"
            lines.append(f"print {inner}[vth] {inner}[id] {inner}[gm]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, device):
    """vth, id and gm of every instance, by area and sample, from ngspice's printout."""
    model = sweep.DEVICES[device]
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("@m.x"):
            name, quantity = words[0][len("@m.x"):].split(f".m{model}[")
            area, sample = (int(part) for part in name.split("_"))
            found[(area, sample, quantity.rstrip("]"))] = abs(float(words[2]))
    values = np.zeros((len(AREAS), SAMPLES, 3))
    for area in range(len(AREAS)):
        for sample in range(SAMPLES):
            for column, quantity in enumerate(("vth", "id", "gm")):
                if (area, sample, quantity) not in found:
                    raise BuildError(f"the mismatch run printed no {quantity} of sample {sample} at area {area}")
                values[area, sample, column] = found[(area, sample, quantity)]
    return values


def coefficients(values, areas=AREAS):
    """Avt in mV um and Abeta in % um at each area, from vth, id and gm of its samples."""
    found = []
    for (width, length), samples in zip(areas, values):
        vth, current, gm = samples.T
        if len(vth) < 3 or not np.all(np.isfinite(samples)) or not np.all(current > 0):
            raise BuildError("a mismatch area needs three or more samples with a positive current")
        shift = vth - vth.mean()
        beta = (current - current.mean()) / current.mean() + gm / current * shift
        root = math.sqrt(width * length)
        found.append({"w_um": width, "l_um": length, "samples": len(vth),
                      "avt_mv_um": math.sqrt(2) * float(np.std(shift, ddof=1)) * root * 1e3,
                      "abeta_pct_um": math.sqrt(2) * float(np.std(beta, ddof=1)) * root * 100})
    return found


def run(device, kit=sweep.KIT, root=sweep.FOLDER):
    folder = (Path(root) / "runs" / f"{device}_mismatch").resolve()
    text = spice.run(deck(device, kit), folder, "mismatch")
    return coefficients(parse(text, device))


def write(found, path):
    """The coefficients as TOML, the mean of the areas first."""
    lines = [f"# written by hyaline-loop gmid --tables from a {SAMPLES}-sample Monte Carlo of single devices at "
             f"{PROCESS}, {TEMP} C, seeds {SEED} (nfet) and {SEED + 1} (pfet); Avt and Abeta are for the difference "
             "of a pair", ""]
    for device, areas in found.items():
        lines += [f"[{device}]", f"avt_mv_um = {np.mean([area['avt_mv_um'] for area in areas]):.4g}",
                  f"abeta_pct_um = {np.mean([area['abeta_pct_um'] for area in areas]):.4g}", ""]
        for area in areas:
            lines += [f"[[{device}.area]]"] + [f"{key} = {value:.4g}" if isinstance(value, float) else
                                                f"{key} = {value}" for key, value in area.items()] + [""]
    return write_whole(path, "\n".join(lines))
