import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hyaline_loop import spice
from hyaline_loop.benches import startup
from hyaline_loop.blocks import design, netlist
from hyaline_loop.files import read_toml
from hyaline_loop.gmid import lookup
from hyaline_loop.optimise import reference

LIMITS = "signoff/ctdsm.limits.toml"
INCLUDE = ".include $ROOT/build/netlist/design.spice\n"
PATCH = Path("tests/faults/startup_removed.patch").resolve()


@pytest.fixture(scope="module")
def parameters(tmp_path_factory):
    folder = tmp_path_factory.mktemp("design")
    return design.build("sizes/ota.toml", "sizes/ota.record.toml", "sizes/ctdsm.loop.toml", LIMITS,
                        folder / "design.spice")


def deck(bench, cell, parameters, vdd=2.7):
    text = Path(f"benches/{bench}.sp").read_text()
    assert INCLUDE in text
    body = text.split("\n", 1)[1].replace(INCLUDE, f".include {parameters}\n")
    return f"* {bench} at tt, {vdd} V\n{spice.header('tt', 27, vdd)}.include {cell}\n{body}"


@pytest.fixture(scope="module")
def schematic(tmp_path_factory, parameters):
    folder = tmp_path_factory.mktemp("bias")
    cell = netlist.build("bias", "xschem/bias.sch", "sizes/bias.toml", folder / "bias.spice")
    return spice.figures(spice.run(deck("bias", cell, parameters), folder / "run"))


def test_reference_current_agrees_with_the_hand_calculation(schematic):
    # vgs1 - vgs2 = i r on the gm/id tables, with m2's source at i r; the weak-inversion
    # limit ut ln(ratio) / r lies below it, as the replica runs in moderate inversion
    table = read_toml("sizes/bias.reference.toml", "no reference")
    drawn = reference.Reference(table["m1"]["w"], table["m1"]["l"], table["m2"]["ratio"], table["r"]["ohm"],
                                table["r"]["l"], table["current_ua"]["tt"] * 1e-6)
    hand = reference.current_at(drawn, lookup.load("nfet", "tt", 27), "typical")
    weak = 0.025693 * math.log(drawn.ratio) / table["r"]["ohm"]
    simulated = schematic["ib1_ua"] * 1e-6
    assert simulated == pytest.approx(hand, rel=0.2)
    assert weak < simulated


def test_dac_full_scale_agrees_with_the_hand_calculation(schematic, parameters):
    values = design.read(parameters)
    # r1 from the kit's 2 kohm per square and heads of 188.2 ohm um, two strings of two in parallel
    width = values["r1_w_um"] - 0.056
    r1 = 2000 * (values["r1_l_um"] - 0.0592) / width + 2 * 188.2 / (width + 1.41)
    hand = values["fs_ratio"] * 2.7 / r1
    assert schematic["ifs_ua"] * 1e-6 == pytest.approx(hand, rel=0.02)
    assert schematic["fs_over_nominal"] == pytest.approx(1, abs=0.02)
    assert schematic["vcm_over_half"] == pytest.approx(1, abs=0.01)


def start(tmp_path, parameters, patch=None):
    shutil.copytree("xschem", tmp_path / "xschem")
    shutil.copytree("sizes", tmp_path / "sizes")
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    cell = netlist.build("bias", tmp_path / "xschem/bias.sch", tmp_path / "sizes/bias.toml", tmp_path / "bias.spice",
                         reference_path=tmp_path / "sizes/bias.reference.toml")
    folder = tmp_path / "run"
    text = spice.run(deck("startup", cell, parameters), folder)
    return startup.figures(text, folder)


def test_the_cell_starts_within_the_row(tmp_path, parameters):
    assert start(tmp_path, parameters)["startup_us"] < 20


def test_without_its_start_up_the_reference_stays_at_zero(tmp_path, parameters, capsys):
    found = start(tmp_path, parameters, PATCH)
    assert found["startup_fast_us"] >= 59 and found["startup_slow_us"] >= 59
    assert "never started" in capsys.readouterr().out


def stack_current(point, cell, parameters, folder):
    corner, vdd = point
    passives = corner.get("res", "typ")
    text = deck("bias", cell, parameters, vdd).replace(spice.header("tt", 27, vdd),
                                                       spice.header(corner["process"], corner["temp"], vdd, passives))
    probe = ("let stack_ua = 1e6 * @m.xdut.xms4.msky130_fd_pr__pfet_g5v0d10v5[id]\n"
             "echo \"stack_ua = $&stack_ua\"\necho \"su_v = $&v(xdut.su)\"\n.endc")
    found = spice.figures(spice.run(text.replace(".endc", probe, 1), Path(folder, f"{corner['name']}_{vdd}")))
    return found["stack_ua"], found["su_v"]


def test_the_start_up_draws_under_a_microamp_once_the_reference_runs(tmp_path, parameters):
    # on the schematic, where the stack's own current can be read; at every corner and supply
    cell = netlist.build("bias", "xschem/bias.sch", "sizes/bias.toml", tmp_path / "bias.spice")
    points = [(corner, vdd) for corner in spice.corners(LIMITS) for vdd in (2.7, 3.6)]
    with ThreadPoolExecutor(max_workers=4) as pool:
        currents = pool.map(lambda point: stack_current(point, cell, parameters, tmp_path), points)
    found = {(corner["name"], vdd): value for (corner, vdd), value in zip(points, currents)}
    worst = max(found, key=lambda point: abs(found[point][0]))
    print(f"start-up stack at most {abs(found[worst][0]):.3f} uA at {worst}, su at most "
          f"{max(su for _, su in found.values()):.4f} V")
    assert all(abs(current) < 1 for current, _ in found.values()), found
    assert all(su < 0.2 for _, su in found.values()), found
