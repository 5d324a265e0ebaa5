"""The gmid command: the tables and the noise tables built from source, a device table printed, and its plots."""
from pathlib import Path

import numpy as np

from hyaline_loop import spice
from hyaline_loop.files import BuildError
from hyaline_loop.gmid import lookup, mismatch, noise, sweep

PLOTS = Path("build/plots")
# rows of the printed table, in 1/V
PRINTED = tuple(range(4, 22, 2))
# operating points off every grid line: length, VGS, VDS and VSB magnitudes
OFF_GRID = {"nfet": (1.3, 1.234, 1.1, 0.3), "pfet": (2.6, 1.567, 1.1, 0.3)}
COMPARED = (("tt", 27), ("ss", -40))


def build(kit, report):
    tables = sweep.build(kit, report=report)
    tables += noise.build(kit, report=report)
    found = {device: mismatch.run(device, kit) for device in sweep.DEVICES}
    return tables + [mismatch.write(found, sweep.FOLDER / "mismatch.toml")]


def rows(table, length, vds, vsb):
    """Printed rows at each gm/id that the curve reaches."""
    lines = [f"{'gm/id':>6} {'vgs':>7} {'id/w uA/um':>11} {'gm/gds':>8} {'ft MHz':>9} {'cgg/w fF/um':>12} "
             f"{'vdsat':>7} {'vt':>7}"]
    for ratio in PRINTED:
        try:
            vgs = table.look_up("VGS", L=length, VDS=vds, VSB=vsb, GM_ID=ratio)
        except ValueError:
            continue

        def value(name):
            return table.look_up(name, L=length, VDS=vds, VSB=vsb, GM_ID=ratio)

        lines.append(f"{ratio:6.0f} {vgs:7.3f} {value('ID_W') * 1e6:11.4g} {value('GM_GDS'):8.1f} "
                     f"{value('FT') / 1e6:9.4g} {value('CGG_W') * 1e15:12.4g} {value('VDSAT'):7.3f} "
                     f"{value('VT'):7.3f}")
    if len(lines) == 1:
        raise BuildError(f"the table reaches none of gm/id {PRINTED[0]} to {PRINTED[-1]} at this point")
    return lines


def plot(table, device, corner, length, vds, vsb, folder=None):
    """gm/id against id/W, gm/gds and fT over the VGS grid, one PNG each."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    grid = table.grids["VGS"]
    curves = {name: np.array([table.look_up(name, L=length, VDS=vds, VSB=vsb, VGS=vgs) for vgs in grid])
              for name in ("GM_ID", "ID_W", "GM_GDS", "FT")}
    # the weak-inversion end, where the current is leakage, is left out
    keep = curves["ID_W"] > 1e-12
    written = []
    stem = f"{device}_{corner}_l{length:g}_vds{vds:g}_vsb{vsb:g}"
    for name, label, log in (("ID_W", "id/W (A/um)", True), ("GM_GDS", "gm/gds", False), ("FT", "fT (Hz)", True)):
        figure, axes = pyplot.subplots(figsize=(5, 3.6))
        axes.plot(curves["GM_ID"][keep], curves[name][keep])
        axes.set_xlabel("gm/id (1/V)")
        axes.set_ylabel(label)
        if log:
            axes.set_yscale("log")
        axes.set_title(f"{sweep.DEVICES[device]}, {corner}, L {length:g} um, VDS {vds:g} V, VSB {vsb:g} V",
                       fontsize=8)
        axes.grid(True, which="both", linewidth=0.3)
        figure.tight_layout()
        target = Path(folder or PLOTS) / f"{stem}_{name.lower()}.png"
        target.parent.mkdir(parents=True, exist_ok=True)
        partial = target.with_suffix(".partial.png")
        figure.savefig(partial, dpi=120)
        pyplot.close(figure)
        partial.replace(target)
        written.append(target)
    return written


def direct(device, process, temp, length, vgs, vds, vsb, folder):
    """id/W and gm/id of one device at one operating point, straight from ngspice."""
    sign = -1 if device == "pfet" else 1
    inner = f"@m.x1.m{sweep.DEVICES[device]}"
    area, perimeter = sweep.WIDTH * sweep.DIFFUSION, 2 * (sweep.WIDTH + sweep.DIFFUSION)
    deck = (f"* direct operating point\n.lib {sweep.library()} {process}\n.temp {temp}\n"
            f"vg g 0 {sign * vgs}\nvd d 0 {sign * vds}\nvb b 0 {-sign * vsb}\n"
            f"x1 d g 0 b {sweep.DEVICES[device]} w={sweep.WIDTH:g} l={length} nf=1 ad={area:g} as={area:g} "
            f"pd={perimeter:g} ps={perimeter:g}\n"
            f".control\nop\nlet current = abs({inner}[id])\nlet ratio = abs({inner}[gm]) / current\n"
            "print current ratio\n.endc\n")
    found = spice.figures(spice.run(deck, Path(folder).resolve(), "op"))
    if not {"current", "ratio"} <= set(found):
        raise BuildError(f"{folder}: the operating point printed no current or gm/id")
    return found["current"] / sweep.WIDTH, found["ratio"]


def compare(folder=sweep.FOLDER / "runs" / "direct"):
    """The tables against direct operating points at the points off the grid, as table rows."""
    lines = ["| Device | Corner | L (um), VGS, VDS, VSB (V) | id/W ngspice (uA/um) | id/W table | Error (%) | "
             "gm/id ngspice (1/V) | gm/id table | Error (%) |", "|---|---|---|---|---|---|---|---|---|"]
    for device, point in OFF_GRID.items():
        length, vgs, vds, vsb = point
        for process, temp in COMPARED:
            table = lookup.load(device, process, temp)
            current, ratio = direct(device, process, temp, *point, Path(folder) / f"{device}_{process}_{temp}")
            looked = (table.look_up("ID_W", L=length, VDS=vds, VSB=vsb, VGS=vgs),
                      table.look_up("GM_ID", L=length, VDS=vds, VSB=vsb, VGS=vgs))
            lines.append(f"| {device} | {process}, {temp} C | {length:g}, {vgs:g}, {vds:g}, {vsb:g} | "
                         f"{current * 1e6:.4g} | {looked[0] * 1e6:.4g} | {100 * (looked[0] / current - 1):+.2f} | "
                         f"{ratio:.4g} | {looked[1]:.4g} | {100 * (looked[1] / ratio - 1):+.2f} |")
    return lines
