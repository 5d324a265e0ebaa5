import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hyaline_loop import cli, spice
from hyaline_loop.blocks import design, netlist
from hyaline_loop.files import BuildError
from hyaline_loop.loop import loopfile

LIMITS = "signoff/ctdsm.limits.toml"
LOOP = "sizes/ctdsm.loop.toml"
INCLUDE = ".include $ROOT/build/netlist/design.spice\n"
# the hand calculation's corner and supply, and the corner and supply that must give less
HIGH = ("ff_hot", 3.6)
LOW = ("ss_cold", 2.7)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    parameters = design.build("sizes/ota.toml", "sizes/ota.record.toml", LOOP, LIMITS, folder / "design.spice")
    cell = netlist.build("ota", "xschem/ota.sch", "sizes/ota.toml", folder / "ota.spice")
    return parameters, cell, design.read(parameters)


def swing_deck(corner, vdd, parameters, cell):
    text = Path("benches/swing.sp").read_text()
    if INCLUDE not in text:
        raise BuildError("benches/swing.sp: no include of the design parameter file")
    body = text.split("\n", 1)[1].replace(INCLUDE, f".include {parameters}\n")
    passives = corner.get("res", "typ")
    return (f"* swing at {corner['name']}, {vdd} V\n{spice.header(corner['process'], corner['temp'], vdd, passives)}"
            f".param rail_margin_v=0.3\n.include {cell}\n{body}")


def dac_current(point, built, folder):
    name, vdd = point
    corner = next(corner for corner in spice.corners(LIMITS) if corner["name"] == name)
    found = spice.figures(spice.run(swing_deck(corner, vdd, *built[:2]), Path(folder, name)))
    if "idac_ua" not in found:
        raise BuildError(f"swing at {name}, {vdd} V: no line 'idac_ua = number'")
    return found["idac_ua"]


@pytest.fixture(scope="module")
def currents(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("swing")
    with ThreadPoolExecutor(max_workers=2) as pool:
        high, low = pool.map(lambda point: dac_current(point, built, folder), (HIGH, LOW))
    return {HIGH: high, LOW: low}


def test_swing_dac_current_agrees_with_the_hand_calculation(built, currents):
    values = built[2]
    # res_xhigh_po at res low: 1700 ohm per square and the heads at 0.875 of nominal.
    # ngspice gives the body no temperature coefficient, and that of the heads moves the sum by 0.03%
    width = values["r1_w_um"] - 0.056
    resistance = 1700 * (values["r1_l_um"] - 0.0592) / width + 2 * 0.875 * 188.2 / (width + 1.41)
    hand = values["fs_ratio"] * HIGH[1] * values["dac1_ratio"] / resistance * 1e6
    assert currents[HIGH] == pytest.approx(hand, rel=0.02)


def test_swing_dac_current_is_largest_at_ff_hot_and_the_highest_supply(currents):
    assert currents[HIGH] > currents[LOW], f"{currents[HIGH]:.3f} uA at {HIGH} against {currents[LOW]:.3f} uA at {LOW}"


def test_r1_geometry_gives_r1_at_tt(built, tmp_path):
    values = built[2]
    deck = (f"* r1 copy at tt\n{spice.header('tt', 27, 1)}"
            f"vtop top 0 1\nxcopy top sense 0 sky130_fd_pr__res_xhigh_po w={values['r1_w_um']} l={values['r1_l_um']}\n"
            "vsense sense 0 0\n.control\nop\nlet r1_ohm = 1 / i(vsense)\necho \"r1_ohm = $&r1_ohm\"\n.endc\n")
    found = spice.figures(spice.run(deck, tmp_path))
    assert found["r1_ohm"] == pytest.approx(values["r1_ohm"], rel=1e-3)


def test_design_file_takes_the_loop_file(tmp_path):
    text = Path(LOOP).read_text()
    text = re.sub(r"^r1 = .*$", "r1 = 200000", text, flags=re.M)
    text = re.sub(r"^fs_ratio = .*$", "fs_ratio = 0.25", text, flags=re.M)
    loop = tmp_path / "ctdsm.loop.toml"
    loop.write_text(text)
    table = loopfile.read(loop)
    written = design.build("sizes/ota.toml", "sizes/ota.record.toml", loop, LIMITS, tmp_path / "design.spice")
    values = design.read(written)
    assert values["r1_ohm"] == 200000 and values["fs_ratio"] == 0.25
    assert values["c2_f"] == pytest.approx(table["values"]["c2"]) and values["divider"] == table["values"]["divider"]
    assert (values["fs_2v7_v"], values["fs_3v3_v"], values["fs_3v6_v"]) == pytest.approx((0.675, 0.825, 0.9))
    assert values["tone_hz"] == 6835.9375
    assert values["r1_l_um"] == pytest.approx(2 * 67.6, rel=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[values]", "[values"), "ctdsm.loop.toml: "),
    (lambda text: re.sub(r"^divider_ohm = .*\n", "", text, flags=re.M), "lacks divider_ohm"),
    (lambda text: re.sub(r"^fs_ratio = .*$", "fs_ratio = -0.3", text, flags=re.M), "not a positive number"),
    (lambda text: re.sub(r"^c1 = .*$", 'c1 = "19p"', text, flags=re.M), "not a positive number"),
    (lambda text: "", "no \\[\\w+\\] table"),
])
def test_design_build_fails_on_a_garbled_loop_file_and_leaves_nothing(tmp_path, change, message):
    loop = tmp_path / "ctdsm.loop.toml"
    loop.write_text(change(Path(LOOP).read_text()))
    with pytest.raises(BuildError, match=message):
        design.build("sizes/ota.toml", "sizes/ota.record.toml", loop, LIMITS, tmp_path / "design.spice")
    assert not (tmp_path / "design.spice").exists() and not (tmp_path / "design.partial").exists()


def test_design_command_fails_without_a_loop_file(tmp_path, monkeypatch, capsys):
    for path in ("sizes/ota.toml", "sizes/ota.record.toml", LIMITS):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, tmp_path / path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["design", "--loop", "sizes/none.loop.toml"]) == 1
    assert "sizes/none.loop.toml: no loop file; run make loop" in capsys.readouterr().err
    assert not any(Path("build/netlist").glob("design.*"))
