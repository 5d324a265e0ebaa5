"""Lookups in the gm/ID tables, in the form and with the names of pygmid's look_up.

A quantity at a length, VDS and VSB is interpolated from the grid points around it, at
equal overdrive: in log L, in VDS and in VSB, and in the logarithm for the quantities
that span decades. It is
then read against VGS, or against gm/id on the branch from the gm/id peak into strong
inversion. A point outside the grid is refused rather than extrapolated. pygmid's own
Lookup reads the same files, but it extrapolates outside the grid without an error and
interpolates the whole grid on every call, which is too slow for the optimiser.
"""
import math
import pickle
from pathlib import Path

import numpy as np

FOLDER = Path("build/gmid")
DEVICES = ("nfet", "pfet")
PROCESSES = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
CORNERS = {"tt": ("tt", 27), "tt_cold": ("tt", -40), "tt_hot": ("tt", 125), "ss_cold": ("ss", -40),
           "ss_hot": ("ss", 125), "ff_cold": ("ff", -40), "ff_hot": ("ff", 125)}
GRIDS = ("L", "VGS", "VDS", "VSB")
STORED = ("ID", "GM", "GDS", "GMB", "CGG", "CGD", "CDD", "VT", "VDSAT")
NAMES = ("ID_W", "GM_ID", "GM_GDS", "GMB_GM", "FT", "CGG_W", "CGD_W", "CDD_W", "VT", "VDSAT")
INDEX = {name: number for number, name in enumerate(NAMES)}
LOGGED = ("ID_W", "GM_GDS", "FT", "CGG_W", "CGD_W", "CDD_W")
# curves kept for the lengths, VDS and VSB last asked for
CACHE = 4096
# VGS points beyond each end of the grid that a curve may be shifted by, at equal overdrive
MARGIN = 24


class Table:
    def __init__(self, data, source="the table"):
        self.source = source
        try:
            grids = {key: np.asarray(data[key], dtype=float) for key in GRIDS}
            width = float(data["W"])
            stored = {key: np.asarray(data[key], dtype=float) for key in STORED}
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{source}: not a gm/id table ({error})") from None
        for key, values in grids.items():
            if values.ndim != 1 or len(values) < 2 or not np.all(np.diff(values) > 0):
                raise ValueError(f"{source}: the grid {key} is not a rising list of two or more values")
        shape = tuple(len(grids[key]) for key in GRIDS)
        for key, values in stored.items():
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise ValueError(f"{source}: {key} is not a {shape} array of numbers")
        if not width > 0:
            raise ValueError(f"{source}: the width {width} is not positive")
        self.step = float(grids["VGS"][1] - grids["VGS"][0])
        if not np.allclose(np.diff(grids["VGS"]), self.step, rtol=1e-6, atol=1e-9):
            raise ValueError(f"{source}: the grid VGS is not evenly spaced")
        self.grids = grids
        self.width = width
        with np.errstate(divide="ignore", invalid="ignore"):
            derived = {"ID_W": stored["ID"] / width, "GM_ID": stored["GM"] / stored["ID"],
                       "GM_GDS": stored["GM"] / stored["GDS"], "GMB_GM": stored["GMB"] / stored["GM"],
                       "FT": stored["GM"] / (2 * np.pi * stored["CGG"]), "CGG_W": stored["CGG"] / width,
                       "CGD_W": stored["CGD"] / width, "CDD_W": stored["CDD"] / width, "VT": stored["VT"],
                       "VDSAT": stored["VDSAT"]}
        tiny = np.finfo(float).tiny
        values = np.stack([np.log(np.maximum(np.nan_to_num(derived[name]), tiny)) if name in LOGGED
                           else np.nan_to_num(derived[name]) for name in NAMES])
        # (L, VDS, VSB, quantity, VGS), so that a grid point's curves are one contiguous block; the VGS
        # ends are held for MARGIN points beyond the grid, so that a shifted curve can be sliced
        values = values.transpose(1, 3, 4, 0, 2)
        self.values = np.ascontiguousarray(np.pad(values, [(0, 0)] * 4 + [(MARGIN, MARGIN)], mode="edge"))
        self.points = len(grids["VGS"])
        self.cache = {}

    def bounds(self, key, value):
        grid = self.grids[key]
        if not (math.isfinite(value) and grid[0] - 1e-12 <= value <= grid[-1] + 1e-12):
            raise ValueError(f"{self.source}: {key} = {value:g} lies outside the grid, {grid[0]:g} to {grid[-1]:g}")

    def curves(self, length, vds, vsb):
        """Every quantity against the VGS grid at one length, VDS and VSB."""
        key = (length, vds, vsb)
        if key in self.cache:
            return self.cache[key]
        corners = []
        for grid, value in (("L", length), ("VDS", vds), ("VSB", vsb)):
            self.bounds(grid, value)
            points = self.grids[grid]
            index = int(np.clip(np.searchsorted(points, value) - 1, 0, len(points) - 2))
            low, high = points[index], points[index + 1]
            # lengths on a log scale, on which a current, capacitance or fT that goes as a power of L is a line
            share = math.log(value / low) / math.log(high / low) if grid == "L" else (value - low) / (high - low)
            corners.append(((index, 1 - share), (index + 1, share)))
        (l0, l1), (d0, d1), (b0, b1) = corners
        blocks = self.values[[l0[0], l0[0], l0[0], l0[0], l1[0], l1[0], l1[0], l1[0]],
                             [d0[0], d0[0], d1[0], d1[0], d0[0], d0[0], d1[0], d1[0]],
                             [b0[0], b1[0], b0[0], b1[0], b0[0], b1[0], b0[0], b1[0]]]
        weights = np.array([l0[1] * d0[1] * b0[1], l0[1] * d0[1] * b1[1], l0[1] * d1[1] * b0[1], l0[1] * d1[1] * b1[1],
                            l1[1] * d0[1] * b0[1], l1[1] * d0[1] * b1[1], l1[1] * d1[1] * b0[1], l1[1] * d1[1] * b1[1]])
        # blended at equal overdrive, since VSB, DIBL and length mostly move the threshold: each grid
        # point's curves are read at VGS plus its threshold less the blended one
        thresholds = blocks[:, INDEX["VT"], MARGIN + self.points // 2]
        offsets = np.clip((thresholds - weights @ thresholds) / self.step, 1 - MARGIN, MARGIN - 1)
        found = np.zeros(blocks.shape[1:2] + (self.points,))
        for block, weight, offset in zip(blocks, weights, offsets):
            if weight:
                whole = int(np.floor(offset))
                share = offset - whole
                start = MARGIN + whole
                found += weight * ((1 - share) * block[:, start:start + self.points]
                                   + share * block[:, start + 1:start + 1 + self.points])
        if len(self.cache) >= CACHE:
            self.cache.clear()
        self.cache[key] = found
        return found

    def look_up(self, out, L, VDS, VSB, VGS=None, GM_ID=None):
        """out at a length in um, VDS and VSB in V, and either VGS in V or gm/id in 1/V."""
        out = out.upper()
        if out not in NAMES and not (out == "VGS" and GM_ID is not None):
            raise ValueError(f"{self.source}: no quantity {out}; the names are {', '.join(NAMES)}")
        if (VGS is None) == (GM_ID is None):
            raise ValueError("give exactly one of VGS and GM_ID")
        curves = self.curves(float(L), float(VDS), float(VSB))
        grid = self.grids["VGS"]
        if VGS is None:
            vgs = self.gate(curves, float(GM_ID))
            if out == "VGS":
                return vgs
        else:
            vgs = float(VGS)
            self.bounds("VGS", vgs)
        row = curves[INDEX[out]]
        value = float(np.interp(vgs, grid, row))
        return math.exp(value) if out in LOGGED else value

    def gate(self, curves, gm_id):
        """VGS at a gm/id, on the branch from the gm/id peak into strong inversion.

        The branch is followed down from the top of the VGS grid for as long as gm/id
        rises, since far below threshold the leakage makes gm/id wander."""
        ratio = curves[INDEX["GM_ID"]]
        rising = np.diff(ratio[::-1]) > 0
        steps = len(rising) if np.all(rising) else int(np.argmin(rising))
        peak = len(ratio) - 1 - steps
        branch = ratio[peak:]
        if len(branch) < 2:
            raise ValueError(f"{self.source}: gm/id does not fall with VGS at the top of the grid")
        if not (np.isfinite(gm_id) and branch[-1] <= gm_id <= branch[0]):
            raise ValueError(f"{self.source}: gm/id = {gm_id:g} lies outside {branch[-1]:.3g} to {branch[0]:.3g} "
                             "at this length, VDS and VSB")
        return float(np.interp(gm_id, branch[::-1], self.grids["VGS"][peak:][::-1]))


def path(device, process, temp, folder=None):
    if device not in DEVICES:
        raise ValueError(f"no device {device!r}; the devices are {', '.join(DEVICES)}")
    if process not in PROCESSES or temp not in TEMPS:
        raise ValueError(f"no table at {process}, {temp} C; the processes are {', '.join(PROCESSES)} and the "
                         f"temperatures {', '.join(str(temp) for temp in TEMPS)} C")
    return Path(folder or FOLDER) / f"{device}_{process}_{temp}.pkl"


def read_pickle(source, kind="gm/id table"):
    """The dict of a pickled table; a missing, unreadable or garbled file raises ValueError."""
    try:
        with open(source, "rb") as handle:
            data = pickle.load(handle)
    except OSError as error:
        raise ValueError(f"cannot read the {kind} {source}: {error.strerror}; run make tables") from None
    except (pickle.UnpicklingError, EOFError, ValueError, AttributeError) as error:
        raise ValueError(f"{source}: not a {kind} ({error})") from None
    if not isinstance(data, dict):
        raise ValueError(f"{source}: not a {kind}")
    return data


def load(device, process, temp, folder=None):
    source = path(device, process, temp, folder)
    return Table(read_pickle(source), str(source))


def corner(device, name, folder=None):
    """The table of a corner of the specification by its name."""
    if name not in CORNERS:
        raise ValueError(f"no corner {name!r}; the corners are {', '.join(CORNERS)}")
    return load(device, *CORNERS[name], folder)
