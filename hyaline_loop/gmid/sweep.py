"""gm/ID tables of the two thick-oxide devices from ngspice DC sweeps, read through spicelib.

One ngspice run a device, process and temperature, in a folder of its own: every length
is an instance of its own on shared gate, drain and bulk sources, and each VSB and VDS
gets a sweep of VGS over the whole supply. The tables are stored in pygmid's layout, a
pickled dict of 4-D arrays over (L, VGS, VDS, VSB), one file a corner.
"""
import os
import pickle
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from spicelib import RawRead

from hyaline_loop import spice
from hyaline_loop.files import BuildError

KIT = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
PROCESSES = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
WIDTH = 5.0
# drain and source diffusions of a single-finger device, 0.29 um long
DIFFUSION = 0.29
VGS_STEP = 0.02
VGS_TOP = 3.6
VDS = (0.1, 0.2, 0.4, 0.6, 0.9, 1.35, 1.8, 2.7, 3.6)
VSB = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5)
# ngspice's operating-point values that are saved; the capacitances of the table add the overlaps
# and the drain junction to BSIM4's intrinsic ones, as the gm/ID starter kit does
SAVED = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cdd", "cgso", "cgdo", "capbd", "vth", "vdsat")
KEYS = ("ID", "GM", "GDS", "GMB", "CGG", "CGD", "CDD", "VT", "VDSAT")


def combined(values):
    """The table's quantities at one point from ngspice's, every one a magnitude."""
    found = {key: np.abs(values[key.lower()]) for key in ("ID", "GM", "GDS", "VDSAT")}
    found["GMB"] = np.abs(values["gmbs"])
    found["VT"] = np.abs(values["vth"])
    found["CGG"] = np.abs(values["cgg"]) + np.abs(values["cgso"]) + np.abs(values["cgdo"])
    found["CGD"] = np.abs(values["cgd"]) + np.abs(values["cgdo"])
    found["CDD"] = np.abs(values["cdd"]) + np.abs(values["capbd"]) + np.abs(values["cgdo"])
    return found
FOLDER = Path("build/gmid")


def library(kit=KIT):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / kit / LIBRARY
    if not (root / kit).is_dir():
        raise BuildError(f"no kit {kit} under {root}")
    if not path.is_file():
        raise BuildError(f"{path}: the kit {kit} has no combined model library")
    return path


def name(device, process, temp):
    return f"{device}_{process}_{temp}"


def vector(device, index, quantity):
    inner = f"@m.x{index}.m{DEVICES[device]}[{quantity}]"
    if quantity == "id":
        return f"i({inner})"
    if quantity in ("vth", "vdsat"):
        return f"v({inner})"
    return inner


def deck(device, process, temp, kit=KIT):
    """The sweep deck; a pfet is swept with every terminal voltage negative, its source at ground."""
    sign = -1 if device == "pfet" else 1
    lines = [f"* gm/id sweep of {DEVICES[device]}, {process}, {temp} C", f".lib {library(kit)} {process}",
             f".temp {temp}", "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    area, perimeter = WIDTH * DIFFUSION, 2 * (WIDTH + DIFFUSION)
    for index, length in enumerate(LENGTHS):
        lines.append(f"x{index} d g 0 b {DEVICES[device]} w={WIDTH:g} l={length:g} nf=1 ad={area:g} as={area:g} "
                     f"pd={perimeter:g} ps={perimeter:g}")
    saves = [vector(device, index, quantity).split("(")[-1].rstrip(")") for index in range(len(LENGTHS))
             for quantity in SAVED]
    lines += [f".save {' '.join(saves[start:start + 6])}" for start in range(0, len(saves), 6)]
    lines.append(".control")
    for bulk, vsb in enumerate(VSB):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for drain, vds in enumerate(VDS):
            lines += [f"alter vd dc = {sign * vds:g}", f"dc vg 0 {sign * VGS_TOP:g} {sign * VGS_STEP:g}",
                      f"write sweep_{bulk}_{drain}.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def grid():
    return np.round(np.arange(0, VGS_TOP + VGS_STEP / 2, VGS_STEP), 6)


def run(device, process, temp, kit=KIT, root=FOLDER):
    """One corner's sweep; returns the table's path, written whole or not at all."""
    folder = (Path(root) / "runs" / name(device, process, temp)).resolve()
    spice.run(deck(device, process, temp, kit), folder, "sweep", timeout=1800)
    vgs = grid()
    shape = (len(LENGTHS), len(vgs), len(VDS), len(VSB))
    data = {key: np.zeros(shape) for key in KEYS}
    for bulk in range(len(VSB)):
        for drain in range(len(VDS)):
            path = folder / f"sweep_{bulk}_{drain}.raw"
            try:
                raw = RawRead(str(path), verbose=False)
                swept = np.abs(np.real(raw.get_trace("v(v-sweep)").get_wave()))
            except Exception as error:
                raise BuildError(f"{path}: the sweep's raw file cannot be read ({error})") from None
            if not np.allclose(swept, vgs, atol=1e-9):
                raise BuildError(f"{path}: the sweep holds {len(swept)} points of VGS, not the {len(vgs)} of the grid")
            for index in range(len(LENGTHS)):
                values = {}
                for quantity in SAVED:
                    try:
                        values[quantity] = np.real(raw.get_trace(vector(device, index, quantity)).get_wave())
                    except Exception:
                        raise BuildError(f"{path}: no vector {vector(device, index, quantity)}") from None
                for key, wave in combined(values).items():
                    data[key][index, :, drain, bulk] = wave
    if not all(np.all(np.isfinite(values)) for values in data.values()):
        raise BuildError(f"{folder}: a swept value is not a number")
    table = {**data, "L": np.array(LENGTHS), "W": WIDTH, "NFING": 1, "VGS": vgs, "VDS": np.array(VDS),
             "VSB": np.array(VSB), "TEMP": temp + 273.15, "CORNER": process, "DEVICE": DEVICES[device],
             "INFO": f"{DEVICES[device]}, {process}, {temp} C, W {WIDTH:g} um, voltages as magnitudes"}
    return write_table(table, Path(root) / f"{name(device, process, temp)}.pkl")


def write_table(table, target):
    """A table pickled whole or not at all; returns its path."""
    partial = target.with_suffix(".pkl.part")
    with open(partial, "wb") as handle:
        pickle.dump(table, handle)
    partial.replace(target)
    return target


def every_corner(runner, kit, root, workers=None, report=None):
    """runner(device, process, temp, kit, root) for every device, process and temperature, the runs sharing
    the cores; returns what each run returns."""
    library(kit)
    jobs = [(device, process, temp) for device in DEVICES for process in PROCESSES for temp in TEMPS]
    Path(root).mkdir(parents=True, exist_ok=True)
    found = []
    with ProcessPoolExecutor(workers or os.cpu_count()) as pool:
        running = [pool.submit(runner, *job, kit, root) for job in jobs]
        for count, future in enumerate(running):
            found.append(future.result())
            if report:
                report(count + 1, len(jobs))
    return found


def build(kit=KIT, root=FOLDER, workers=None, report=None):
    """Every device, process and temperature."""
    return every_corner(run, kit, root, workers, report)
