import math
import re

import numpy as np
import pytest

from hyaline_loop import spice
from hyaline_loop.files import BuildError
from hyaline_loop.gmid import noise, sweep

BAND = (1.46e3, 31.25e3)


def test_a_flat_density_integrates_to_its_value_times_the_band():
    found = noise.band(lambda frequencies: np.full(len(frequencies), 2e-16), *BAND)
    assert found == pytest.approx(2e-16 * (BAND[1] - BAND[0]), rel=1e-3)


def test_a_flicker_density_integrates_to_its_coefficient_times_the_log_of_the_band():
    found = noise.band(lambda frequencies: 3e-12 / frequencies, *BAND)
    assert found == pytest.approx(3e-12 * math.log(BAND[1] / BAND[0]), rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.0, 1e3), (2e3, 1e3), (-1.0, 1e3)])
def test_a_band_that_is_not_a_band_fails(low, high):
    with pytest.raises(BuildError, match="not a band"):
        noise.band(lambda frequencies: frequencies, low, high)


def synthetic(lengths=(0.5, 1.0), scale=1.0):
    """A table whose Sid/ID is 1e-18 (1 + 1e4/f) times (1 + gm/ID / 10) at every length."""
    vgs = np.array(noise.VGS)
    frequencies = np.array(noise.FREQUENCIES)
    current = np.array([1e-6 * np.exp(vgs * 2) for _ in lengths])
    ratio = 20.0 / (1 + vgs)
    gm = current * ratio
    density = current[:, :, None] * 1e-18 * (1 + 1e4 / frequencies)[None, None, :] * (1 + ratio / 10)[None, :, None]
    return {"ID": current, "GM": gm, "SID": density * scale, "L": np.array(lengths), "F": frequencies}


def test_a_lookup_scales_with_the_current_and_reads_between_grid_points():
    table = noise.Table(synthetic())
    ratio = 20.0 / (1 + 1.023)
    one = table.density(1.0, ratio, 1e-6, [1e3, 1e5])
    expected = 1e-6 * 1e-18 * (1 + 1e4 / np.array([1e3, 1e5])) * (1 + ratio / 10)
    assert one == pytest.approx(expected, rel=1e-3)
    assert table.density(1.0, ratio, 3e-6, [1e3]) == pytest.approx(3 * one[0], rel=1e-9)


@pytest.mark.parametrize("length, ratio, says", [(0.75, 10.0, "no length"), (1.0, 30.0, "outside"),
                                                 (1.0, 0.5, "outside")])
def test_a_lookup_off_the_table_fails(length, ratio, says):
    with pytest.raises(ValueError, match=says):
        noise.Table(synthetic()).density(length, ratio, 1e-6, [1e3])


def test_a_frequency_outside_the_spectrum_fails():
    with pytest.raises(ValueError, match="frequency outside"):
        noise.Table(synthetic()).density(1.0, 10.0, 1e-6, [2e9])


@pytest.mark.parametrize("change", ["drop", "shape", "nan"])
def test_a_garbled_table_fails(change):
    data = synthetic()
    if change == "drop":
        del data["SID"]
    elif change == "shape":
        data["SID"] = data["SID"][:, :, :5]
    else:
        data["SID"][0, 3, 2] = np.nan
    with pytest.raises(BuildError):
        noise.Table(data)


def test_a_missing_or_unreadable_table_fails(tmp_path):
    with pytest.raises(BuildError, match="run make tables"):
        noise.load("nfet", "tt", 27, tmp_path)
    (tmp_path / "nfet_tt_27.pkl").write_bytes(b"not a pickle")
    with pytest.raises(BuildError, match="not a noise table"):
        noise.load("nfet", "tt", 27, tmp_path)


def printout(device="nfet", count=len(noise.FREQUENCIES), skip=None):
    sign = -1 if device == "pfet" else 1
    lines = []
    for index in range(len(sweep.LENGTHS)):
        for vgs in noise.VGS:
            if (index, vgs) == skip:
                continue
            lines.append(f"noise_op {index} {sign * vgs:g} {sign * 1e-6:g} {sign * 1e-5:g}")
            lines.append(f"noise_point {index} {sign * vgs:g} " + " ".join(["1e-12"] * count))
    return "\n".join(lines)


def test_the_printout_reads_into_magnitudes():
    current, gm, density = noise.parse(printout("pfet"), "pfet")
    assert np.all(current == 1e-6) and np.all(gm == 1e-5)
    # the drain sits on 1 S, so 1e-12 V/rtHz is 1e-24 A2/Hz
    assert np.allclose(density, 1e-24)


@pytest.mark.parametrize("text, says", [
    (printout(count=5), "5 frequencies"),
    (printout(skip=(2, noise.VGS[4])), "without ID"),
    (printout() + "\nnoise_point 0 9.99 " + " ".join(["1e-12"] * len(noise.FREQUENCIES)), "off its grid")])
def test_a_printout_that_is_short_or_off_the_grid_fails(text, says):
    with pytest.raises(BuildError, match=says):
        noise.parse(text, "nfet")


def direct_noise(tmp_path, length, vgs, width, fingers, frequency):
    """ID, gm and the drain noise at one frequency of one device, from a .noise run of its own."""
    model = sweep.DEVICES["nfet"]
    area, perimeter = width / fingers * sweep.DIFFUSION, 2 * (width / fingers + sweep.DIFFUSION)
    deck = (f"* direct drain noise\n.lib {sweep.library()} tt\n.temp 27\nvg g 0 dc {vgs} ac 1\nvd d 0 0.9\n"
            f"x1 dd g 0 0 {model} w={width:g} l={length:g} nf={fingers} ad={area:g} as={area:g} pd={perimeter:g} "
            f"ps={perimeter:g}\ng1 dd d dd d 1\n.control\nop\nlet current = @m.x1.m{model}[id]\n"
            f"let gm = @m.x1.m{model}[gm]\necho direct_op $&current $&gm\n"
            f"noise v(dd) vg lin 1 {frequency:g} {frequency:g}\nsetplot noise1\nlet spectrum = onoise_spectrum\n"
            "echo direct_noise $&spectrum\n.endc\n.end\n")
    text = spice.run(deck, tmp_path / "direct")
    current, gm = (abs(float(value)) for value in re.search(r"direct_op (\S+) (\S+)", text).groups())
    return current, gm, float(re.search(r"direct_noise (\S+)", text)[1]) ** 2


def test_the_table_against_a_direct_noise_run_of_a_wider_device_off_the_grid(tmp_path):
    """A second simulation: a device twice as wide in two fingers, at a VGS between the grid's, read at 10 kHz
    where flicker and thermal noise are both in the figure."""
    table = noise.load("nfet", "tt", 27)
    current, gm, density = direct_noise(tmp_path, 1.5, 1.023, 10.0, 2, 1e4)
    assert table.density(1.5, gm / current, current, [1e4])[0] == pytest.approx(density, rel=0.1)
