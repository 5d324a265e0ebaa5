import pytest

from hyaline_loop.benches import iq_supply
from hyaline_loop.files import BuildError


def log(values, extra=""):
    return "".join(f"iq_supply_point {supply:g} {value}\n" for supply, value in values) + extra


SWEEP = [(round(2.7 + 0.1 * step, 1), 90 + 3 * step) for step in range(10)]


def test_each_supply_gives_a_figure():
    found = iq_supply.points(log(SWEEP))
    assert list(found) == [f"iq_{supply:.1f}_ua".replace(".", "v") for supply, _ in SWEEP]
    assert found["iq_2v7_ua"] == 90 and found["iq_3v0_ua"] == 99 and found["iq_3v6_ua"] == 117


@pytest.mark.parametrize("text, message", [
    (log(SWEEP[:-1]), "lacks the points at 3.6"),
    (log(SWEEP, "iq_supply_point 3 5\n"), "two points"),
    (log(SWEEP, "iq_supply_point 3.7\n"), "can't read"),
    (log(SWEEP, "iq_supply_point 3.7 nan\n"), "can't read"),
])
def test_a_missing_or_garbled_point_fails(text, message):
    with pytest.raises(BuildError, match=message):
        iq_supply.points(text)


def sim_output(corners):
    lines = []
    for offset, corner in enumerate(corners):
        figures = ", ".join(f"{iq_supply.name(supply)}={value + offset}" for supply, value in SWEEP)
        lines.append(f"iq_supply {corner}: {figures}")
        lines.append(f"iq_supply {corner} mismatch: iq_2v7_ua=1..2(sigma 0.1)")
    return "\n".join(lines) + "\n"


def test_the_plot_takes_the_three_corners(tmp_path):
    written = iq_supply.plot(sim_output(["tt", "ss_cold", "ff_hot", "tt_cold"]), tmp_path / "iq.svg")
    text = written.read_text()
    assert "<svg" in text and "hyaline_loop.benches.iq_supply" in text
    assert iq_supply.sweeps(sim_output(["tt", "ff_hot"]))["ff_hot"][0] == 91


def test_the_plot_fails_without_a_corner_and_writes_nothing(tmp_path):
    with pytest.raises(BuildError, match="no sweep at ss_cold"):
        iq_supply.plot(sim_output(["tt", "ff_hot"]), tmp_path / "iq.svg")
    assert not (tmp_path / "iq.svg").exists()
    with pytest.raises(BuildError, match="can't read the sweep"):
        iq_supply.sweeps("iq_supply tt: iq_2v7_ua=1\n")


def test_post_fails_without_a_log(tmp_path, capsys):
    assert iq_supply.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "no such log" in capsys.readouterr().err


def test_the_sweep_at_2v7_agrees_with_the_iq_bench_at_the_cells_current(tmp_path):
    # a second simulation: the iq bench's ideal source set to the current that the bias bench reads
    from pathlib import Path

    from conftest import built_design

    from hyaline_loop import spice
    from hyaline_loop.blocks import netlist
    parameters, cell, _ = built_design(tmp_path)
    bias = netlist.build("bias", "xschem/bias.sch", "sizes/bias.toml", tmp_path / "bias.spice")

    def run(bench, name, ibias=None):
        body = Path(f"benches/{bench}.sp").read_text().split("\n", 1)[1]
        body = body.replace(".include $ROOT/build/netlist/design.spice", f".include {parameters}")
        body = body.replace("{iq_tolerance}", "0.3")
        if ibias is not None:
            body = body.replace("{ibias_ota}", f"{ibias:.6g}")
        deck = f"* {bench} at tt\n{spice.header('tt', 27, 2.7)}.include {cell}\n.include {bias}\n{body}"
        return spice.run(deck, tmp_path / name)

    sweep = iq_supply.points(run("iq_supply", "sweep"))
    sink = spice.figures(run("bias", "bias"))["ib1_ua"] * 1e-6
    ideal = spice.figures(run("iq", "iq", sink))["iq_ua"]
    assert sweep["iq_2v7_ua"] == pytest.approx(ideal, rel=0.005)
    assert sweep["iq_3v6_ua"] > sweep["iq_2v7_ua"]
