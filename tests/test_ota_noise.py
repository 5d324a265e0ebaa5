"""The first ota's input-referred noise in band: the hand figure from the noise tables against a .noise run
of the loop bench's first integrator at tt, 27 C and 2.7 V on the schematic, within 30%."""
import re
import tomllib

import pytest
from conftest import built_design

from hyaline_loop import spice
from hyaline_loop.gmid import ota

LIMITS = "signoff/ctdsm.limits.toml"
SIZES = "sizes/ota.toml"
POINT = ("tt", 2.7)
AGREEMENT = 0.3


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return built_design(tmp_path_factory.mktemp("built"), SIZES)


def deck(parameters, cell, cload):
    """The loop bench's first integrator with vin behind r1, r1 noiseless so that the ota's noise is read alone,
    and the ideal bias source, which ngspice gives no noise."""
    name, vdd = POINT
    corner = next(corner for corner in spice.corners(LIMITS) if corner["name"] == name)
    low, high = ota.NOISE_BAND_HZ
    return (f"* first integrator noise at {name}, {vdd} V\n"
            f"{spice.header(corner['process'], corner['temp'], vdd, corner.get('res', 'typ'))}"
            f".include {parameters}\n.include {cell}\n"
            "vdd vdd 0 {vdd}\nvddo vddo 0 {vdd}\nvcm vcm 0 {vdd/2}\nvin in 0 dc {vdd/2} ac 1\n"
            "ib1 ibias1 0 {ibias_ota}\nxint1 vcm vg1 out1 ibias1 vdd vddo 0 ota\n"
            "rin1 in vg1 {r1_ohm} noisy=0\ncint1 out1 vg1 {c1_f}\nlint1 out1 vg1 1e9\n"
            f"cload1 out1 0 {cload:g}\nrload1 out1 vcm {{r2_ohm}}\n"
            f".control\nnoise v(out1) vin dec 40 {low:g} {high:g}\nsetplot noise2\n"
            "echo noise_total $&inoise_total\n.endc\n.end\n")


@pytest.fixture(scope="module")
def figures(built, tmp_path_factory):
    parameters, cell, values = built
    text = spice.run(deck(parameters, cell, ota.bench_capacitors()["cload1"]), tmp_path_factory.mktemp("noise"))
    found = re.search(r"^noise_total (\S+)$", text, re.M)
    assert found, "the .noise run printed no integrated input noise"
    with open(SIZES, "rb") as handle:
        sizes = tomllib.load(handle)
    name, vdd = POINT
    hand = ota.evaluate(sizes, ota.conditions(name, vdd), ota.uses(values), ota.rail(values, vdd),
                        noise_tables=ota.noise_tables(name))
    return {"simulated": float(found[1]), "hand": hand["noise_band_v"]}


def test_the_hand_noise_in_band_agrees_with_a_noise_run_of_the_first_integrator(figures):
    assert figures["hand"] == pytest.approx(figures["simulated"], rel=AGREEMENT)


def test_the_noise_run_reads_tens_of_microvolts_not_a_density_or_a_power(figures):
    # a density would read some hundreds of nV/rtHz, a power some nV2
    assert 1e-6 < figures["simulated"] < 1e-3
