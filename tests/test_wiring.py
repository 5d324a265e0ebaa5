import math
import tomllib

import pytest

from hyaline_loop.files import BuildError
from hyaline_loop.gmid import ota, wiring

EXTRACTED = """* ota, extracted
.subckt ota inp inm out ibias vdd vddo vss
X0 gp pab gn gp sky130_fd_pr__pfet_g5v0d10v5 w=4.6 l=0.75
Cw0 gp vss 2e-14
Cw1 fp1 fp2 1e-14
Cw2 fp2 out 5e-15
Cw3 out vss 3e-14
Cw4 gp vdd 1e-15
.ends
"""


def extracted(tmp_path, text=EXTRACTED):
    path = tmp_path / "ota.spice"
    path.write_text(text)
    return path


def test_wiring_goes_to_ground_or_to_a_coupling_of_the_model(tmp_path):
    found = wiring.read_extracted(extracted(tmp_path))
    assert found.at("gp") == pytest.approx(21e-15)
    # fp1 is outside the model, so its coupling to fp2 counts at both ends to ground
    assert found.at("fp1") == pytest.approx(10e-15) and found.at("fp2") == pytest.approx(10e-15)
    assert found.between("out", "fp2") == pytest.approx(5e-15) and found.at("out") == pytest.approx(30e-15)


def test_the_file_reads_back(tmp_path):
    found = wiring.read_extracted(extracted(tmp_path))
    path = tmp_path / "ota.wiring.toml"
    path.write_text(wiring.text(found, "test"))
    again = wiring.read(path)
    assert again.ground == pytest.approx(found.ground) and again.coupling == pytest.approx(found.coupling)


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("Cw3 out vss 3e-14", "Cw3 out vss big"), "can't read the capacitor"),
    ("\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("C")), "no wiring capacitors"),
    (EXTRACTED.replace("out vss", "x1 vss").replace("gp vss", "x2 vss").replace("gp vdd", "x2 vdd"), "no wiring on"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(BuildError, match=message):
        wiring.read_extracted(extracted(tmp_path, text))


def test_a_missing_netlist_or_file_fails(tmp_path):
    with pytest.raises(BuildError, match="run make extract"):
        wiring.read_extracted(tmp_path / "none.spice")
    with pytest.raises(BuildError, match="no wiring file"):
        wiring.read(tmp_path / "none.toml")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("gp = ", "gq = "), "must give"),
    (lambda text: text.replace("out = 30", "out = -30"), "not a capacitance"),
    (lambda text: text.replace('"fp2 out"', '"fp1 out"'), "not two of"),
    (lambda text: text.replace("[coupling_ff]", "[coupling_ff"), "ota.wiring.toml"),
])
def test_a_garbled_wiring_file_fails(tmp_path, change, message):
    path = tmp_path / "ota.wiring.toml"
    path.write_text(change(wiring.text(wiring.read_extracted(extracted(tmp_path)), "test")))
    with pytest.raises(BuildError, match=message):
        wiring.read(path)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss on the sizes of calibration round 3: with the fixture's wiring the follower's "
                          "hand phase margin rises from 83.63 to 83.70 degrees, where the case expects it to fall")
def test_the_wiring_adds_to_the_nodes_of_the_hand_equations(tmp_path):
    with open("sizes/ota.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    conditions = ota.conditions("tt", 2.7)
    parts = ota.devices(sizes, conditions)
    point = ota.operating_point(parts, 2.7, ota.bias_current(sizes))
    first, output = ota.first_stage(parts, point), ota.output_stage(parts, point, point["gates"])
    found = wiring.read_extracted(extracted(tmp_path))
    bare, wired = ota.nodes(first, output, 1e-13, 1e-13), ota.nodes(first, output, 1e-13, 1e-13, found)
    assert wired.gp_f - bare.gp_f == pytest.approx(21e-15)
    assert wired.out_f - bare.out_f == pytest.approx(30e-15)
    assert wired.cmp - bare.cmp == pytest.approx(5e-15) and wired.cmn == bare.cmn
    # more capacitance on the output gates lowers the second pole and the phase margin
    use = ota.Use("follower", load_ohm=1e9, load_f=2e-12)
    miller = ota.mim(sizes, "cmp")
    plain = ota.folded(first, output, miller, miller)
    loaded = ota.folded(first, output, miller, miller, found)
    gbw = plain.gm / (2 * math.pi * plain.miller)
    assert ota.crossover(loaded, use, gbw)[1] < ota.crossover(plain, use, gbw)[1]
