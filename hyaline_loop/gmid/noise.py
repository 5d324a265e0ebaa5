"""Drain-current noise of the two thick-oxide devices from ngspice .noise runs, for the hand noise figures.

One ngspice run a device, process and temperature, in a folder of its own. Every length is an instance
of its own at VDS 0.9 V and VSB 0, its drain held by a noiseless conductance of 1 S, so that the noise
voltage of the drain is the noise current of the drain in A/rtHz. VGS steps over a grid, and at each step
ngspice prints the operating point's ID and gm and the noise spectrum of each length. Devices in parallel
add their noise powers as they add their currents, so the table keeps Sid/ID against gm/ID, length and
frequency, which holds for any width at the same gm/ID and length. The flicker and thermal parts are not
split: the spectrum runs from 10 Hz to 1 GHz, and a figure is integrated over it where it is needed.
"""
import math
import re
from pathlib import Path

import numpy as np

from hyaline_loop import spice
from hyaline_loop.files import BuildError
from hyaline_loop.gmid import lookup, sweep

VDS = 0.9
VGS = tuple(round(0.3 + 0.05 * step, 2) for step in range(49))
# four points a decade from 10 Hz to 1 GHz
FREQUENCIES = tuple(10 ** (1 + step / 4) for step in range(33))
LOAD_S = 1.0
FOLDER = sweep.FOLDER / "noise"
POINT = re.compile(r"^noise_point (\d+) ([-+\d.eE]+) (.*)$")
OPERATING = re.compile(r"^noise_op (\d+) ([-+\d.eE]+) ([-+\d.eE]+) ([-+\d.eE]+)$")


def name(device, process, temp):
    return sweep.name(device, process, temp)


def deck(device, process, temp, kit=sweep.KIT):
    """The noise deck; a pfet runs with every terminal voltage negative, its source at ground."""
    sign = -1 if device == "pfet" else 1
    model = sweep.DEVICES[device]
    area, perimeter = sweep.WIDTH * sweep.DIFFUSION, 2 * (sweep.WIDTH + sweep.DIFFUSION)
    lines = [f"* drain noise of {model}, {process}, {temp} C", f".lib {sweep.library(kit)} {process}",
             f".temp {temp}", "vg g 0 dc 0 ac 1", f"vd d 0 {sign * VDS:g}", "vb b 0 0"]
    for index, length in enumerate(sweep.LENGTHS):
        lines += [f"x{index} d{index} g 0 b {model} w={sweep.WIDTH:g} l={length:g} nf=1 ad={area:g} as={area:g} "
                  f"pd={perimeter:g} ps={perimeter:g}",
                  # a controlled source adds no noise, so the drain's noise is the device's alone
                  f"g{index} d{index} d d{index} d {LOAD_S:g}"]
    decades = math.log10(FREQUENCIES[-1] / FREQUENCIES[0])
    points = round((len(FREQUENCIES) - 1) / decades)
    lines += [".control", f"foreach vgs {' '.join(f'{sign * vgs:g}' for vgs in VGS)}", "  alter vg dc = $vgs", "  op"]
    for index in range(len(sweep.LENGTHS)):
        inner = f"@m.x{index}.m{model}"
        lines += [f"  let id{index} = {inner}[id]", f"  let gm{index} = {inner}[gm]",
                  f"  echo noise_op {index} $vgs $&id{index} $&gm{index}"]
    lines.append("  destroy all")
    for index in range(len(sweep.LENGTHS)):
        lines += [f"  noise v(d{index}) vg dec {points} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}", "  setplot noise1",
                  "  let spectrum = onoise_spectrum", f"  echo noise_point {index} $vgs $&spectrum", "  destroy all"]
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, device):
    """ID, gm and the drain noise density in A2/Hz at every length and VGS, each a magnitude."""
    sign = -1 if device == "pfet" else 1
    shape = (len(sweep.LENGTHS), len(VGS))
    current, gm = np.full(shape, np.nan), np.full(shape, np.nan)
    density = np.full(shape + (len(FREQUENCIES),), np.nan)
    column = {round(sign * vgs, 2): step for step, vgs in enumerate(VGS)}

    def place(index, vgs, line):
        key = (int(index), column.get(round(float(vgs), 2)))
        if key[1] is None or key[0] >= len(sweep.LENGTHS):
            raise BuildError(f"the noise run printed a point off its grid: '{line}'")
        return key

    for line in text.splitlines():
        line = line.strip()
        found = OPERATING.match(line)
        if found:
            key = place(found[1], found[2], line)
            current[key], gm[key] = abs(float(found[3])), abs(float(found[4]))
            continue
        found = POINT.match(line)
        if found:
            key = place(found[1], found[2], line)
            values = [abs(float(word)) for word in found[3].split()]
            if len(values) != len(FREQUENCIES):
                raise BuildError(f"the noise run printed {len(values)} frequencies, not {len(FREQUENCIES)}: '{line}'")
            # the drain sits on 1 S, so its noise voltage is the noise current
            density[key] = (np.array(values) * LOAD_S) ** 2
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(gm)) and np.all(np.isfinite(density))):
        raise BuildError("the noise run left a point of its grid without ID, gm or a noise spectrum")
    return current, gm, density


def run(device, process, temp, kit=sweep.KIT, root=FOLDER):
    """One corner's noise table; returns its path, written whole or not at all."""
    folder = (Path(root) / "runs" / name(device, process, temp)).resolve()
    text = spice.run(deck(device, process, temp, kit), folder, "noise", timeout=1800)
    current, gm, density = parse(text, device)
    table = {"ID": current, "GM": gm, "SID": density, "L": np.array(sweep.LENGTHS), "VGS": np.array(VGS),
             "F": np.array(FREQUENCIES), "VDS": VDS, "VSB": 0.0, "W": sweep.WIDTH, "TEMP": temp + 273.15,
             "CORNER": process, "DEVICE": sweep.DEVICES[device],
             "INFO": f"{sweep.DEVICES[device]}, {process}, {temp} C, W {sweep.WIDTH:g} um, VDS {VDS:g} V, drain noise "
                     "in A2/Hz"}
    return sweep.write_table(table, Path(root) / f"{name(device, process, temp)}.pkl")


def build(kit=sweep.KIT, root=FOLDER, workers=None, report=None):
    """Every device, process and temperature."""
    return sweep.every_corner(run, kit, root, workers, report)


class Table:
    """Sid/ID against gm/ID at each length of one device, process and temperature."""

    def __init__(self, data, source="the noise table"):
        try:
            current, gm, density = (np.asarray(data[key], dtype=float) for key in ("ID", "GM", "SID"))
            self.lengths = np.asarray(data["L"], dtype=float)
            self.frequencies = np.asarray(data["F"], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise BuildError(f"{source}: not a noise table ({error})") from None
        shape = (len(self.lengths), current.shape[1] if current.ndim == 2 else -1)
        if (current.shape != shape or gm.shape != shape or density.shape != shape + (len(self.frequencies),)
                or not np.all(np.isfinite(density))):
            raise BuildError(f"{source}: its arrays do not share the grid of lengths, VGS and frequencies")
        self.source = source
        self.curves = []
        for index in range(len(self.lengths)):
            ratio = gm[index] / np.maximum(current[index], 1e-30)
            # from the peak of gm/ID toward strong inversion gm/ID falls, which makes it an axis
            start = int(np.argmax(ratio))
            keep = np.arange(start, len(ratio))
            keep = keep[np.concatenate(([True], np.diff(ratio[keep]) < 0))]
            self.curves.append((ratio[keep][::-1], np.log(density[index][keep] / current[index][keep, None])[::-1]))

    def density(self, length, gm_id, current, frequencies):
        """Drain noise in A2/Hz of a device of this length at gm/ID and ID, at each of the frequencies; a point
        that the table does not reach raises ValueError, as a lookup of the gm/ID tables does."""
        matches = np.nonzero(np.isclose(self.lengths, length))[0]
        if len(matches) != 1:
            raise ValueError(f"{self.source}: no length {length:g} um; the lengths are "
                             f"{', '.join(f'{value:g}' for value in self.lengths)}")
        ratio, logs = self.curves[matches[0]]
        if not ratio[0] <= gm_id <= ratio[-1]:
            raise ValueError(f"{self.source}: gm/ID {gm_id:.3g} /V lies outside {ratio[0]:.3g} to {ratio[-1]:.3g} "
                             f"at L {length:g} um")
        column = np.array([np.interp(gm_id, ratio, logs[:, step]) for step in range(len(self.frequencies))])
        wanted = np.log(np.asarray(frequencies, dtype=float))
        if wanted.min() < math.log(self.frequencies[0]) or wanted.max() > math.log(self.frequencies[-1]):
            raise ValueError(f"{self.source}: a frequency outside {self.frequencies[0]:g} to "
                             f"{self.frequencies[-1]:g} Hz")
        return current * np.exp(np.interp(wanted, np.log(self.frequencies), column))


def load(device, process, temp, folder=FOLDER):
    source = Path(folder) / f"{name(device, process, temp)}.pkl"
    try:
        data = lookup.read_pickle(source, "noise table")
    except ValueError as error:
        raise BuildError(str(error)) from None
    return Table(data, str(source))


def band(density, low, high, points=200):
    """The integral of a density, a function of an array of frequencies, from low to high, on a log grid."""
    if not 0 < low < high:
        raise BuildError(f"a band from {low:g} to {high:g} Hz is not a band")
    frequencies = np.geomspace(low, high, points)
    values = np.asarray(density(frequencies), dtype=float)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequencies)))
