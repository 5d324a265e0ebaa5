import math
import shutil
import tomllib
from pathlib import Path

import pytest

from hyaline_loop.files import BuildError
from hyaline_loop.gmid import lookup, ota
from hyaline_loop.optimise import command, limits, study

LOOP = "sizes/ctdsm.loop.toml"
SIZES = "sizes/ota.toml"
STEP = 1e-3


@pytest.fixture(scope="module")
def loop():
    return limits.read_loop(LOOP)


def inside(corner="tt", vdd=2.7, supply=50e-6):
    """Figures comfortably inside every limit."""
    return {"corner": corner, "vdd": vdd, "rc": 1.0, "ibias_a": 2e-6, "gbw_read_hz": 12e6, "gbw_rc_ratio": 1.0,
            "crossover_hz": 11e6, "pm_int1_deg": 66.0, "pm_int2_deg": 64.0, "pm_follower_deg": 65.0,
            "pm_least_deg": 64.0, "pm_most_deg": 66.0, "slew_v_per_s": 8e6, "slew_needed_v_per_s": 4e6,
            "gain_db": 90.0, "gain_low_db": 80.0, "gain_high_db": 80.0, "excursion_v": 0.01, "edge_v": 0.015,
            "linear_v": 0.04, "noise_v": 20e-6, "headroom_v": 0.2, "iq_a": 20e-6, "supply_a": supply, "idac_a": 8e-6}


def edges(loop):
    """For each limit, the figure it reads and the value at which it is just met."""
    low, high = loop.window
    return {"gbw_low": ("gbw_rc_ratio", low * (1 + limits.GBW_MARGIN), +1),
            "gbw_high": ("gbw_rc_ratio", high * (1 - limits.GBW_MARGIN), -1),
            "pm_low": ("pm_least_deg", loop.pm_low + limits.PM_MARGIN_DEG, +1),
            "pm_high": ("pm_most_deg", loop.pm_high - limits.PM_HIGH_MARGIN_DEG, -1),
            "slew": ("slew_v_per_s", 4e6 * (1 + limits.SLEW_MARGIN), +1),
            "gain_low": ("gain_low_db", limits.GAIN_DB + limits.GAIN_MARGIN_DB, +1),
            "gain_high": ("gain_high_db", limits.GAIN_DB + limits.GAIN_MARGIN_DB, +1),
            "excursion": ("excursion_v", 0.04 / (1 + limits.EXCURSION_MARGIN), -1),
            "edge": ("edge_v", 0.04 / (1 + limits.EDGE_MARGIN), -1),
            "noise": ("noise_v", limits.NOISE_SHARE_V / (1 + limits.NOISE_MARGIN), -1),
            "headroom": ("headroom_v", limits.HEADROOM_V, +1)}


def every_point(changed=None):
    found = [inside(corner, vdd) for corner, vdd in study.points()]
    if changed:
        found[-1].update(changed)
    return found


@pytest.mark.parametrize("kind", ["gbw_low", "gbw_high", "pm_low", "pm_high", "slew", "gain_low", "gain_high",
                                  "excursion", "edge", "noise", "headroom"])
def test_a_point_just_past_a_limit_is_infeasible_and_just_inside_feasible(loop, kind):
    figure, edge, sense = edges(loop)[kind]
    # a met side is at least the edge for a lower limit (sense +1) and at most it for an upper one
    for offset, feasible in ((-STEP, False), (STEP, True)):
        value = edge * (1 + sense * offset)
        found = study.outcome({}, None, every_point({figure: value}), 0.01, loop)
        assert found.feasible is feasible, f"{kind}: {figure} = {value:.6g} against {edge:.6g}"
        assert (found.constraints[kind] <= 0) is feasible


def test_the_gbw_window_is_held_on_both_sides(loop):
    low, high = loop.window[0] * (1 + limits.GBW_MARGIN), loop.window[1] * (1 - limits.GBW_MARGIN)
    for ratio, feasible in ((low - STEP, False), (low + STEP, True), (high - STEP, True), (high + STEP, False)):
        assert study.outcome({}, None, every_point({"gbw_rc_ratio": ratio}), 0.01, loop).feasible is feasible, ratio


def test_the_quiescent_spread_limit_is_three_sigma_inside_the_window(loop):
    edge = limits.IQ_LIMIT / limits.IQ_SIGMAS
    assert study.outcome({}, None, every_point(), edge * (1 - STEP), loop).feasible
    assert not study.outcome({}, None, every_point(), edge * (1 + STEP), loop).feasible


def test_the_penalty_grows_toward_three_sigma():
    spreads = [0.01, 0.05, 0.08, 0.1]
    penalties = [limits.iq_penalty(100.0, spread) for spread in spreads]
    assert penalties == sorted(penalties) and penalties[0] < 0.02 and penalties[-1] == pytest.approx(100.0)


def test_worst_pick_in_both_orders():
    assert limits.worst({"tt": 40.0, "ff_hot": 90.0}) == ("ff_hot", 90.0)
    assert limits.worst({"ff_hot": 90.0, "tt": 40.0}) == ("ff_hot", 90.0)
    assert limits.worst({"tt": 90.0, "ff_hot": 40.0}) == ("tt", 90.0)
    assert limits.worst({"ff_hot": 40.0, "tt": 90.0}) == ("tt", 90.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_objective_takes_the_worst_corner_at_the_low_supply(loop, order):
    found = every_point()
    corners = [figures["corner"] for figures in found if figures["vdd"] == limits.OBJECTIVE_SUPPLY][::order]
    for figures in found:
        if figures["vdd"] == limits.OBJECTIVE_SUPPLY:
            figures["supply_a"] = (10 + corners.index(figures["corner"])) * 1e-6
        else:
            # the high supply draws more but does not count
            figures["supply_a"] = 1e-3
    chosen = study.outcome({}, None, found, 0.0, loop)
    assert chosen.worst_supply == (corners[-1], pytest.approx(10 + len(corners) - 1))
    assert chosen.objective == pytest.approx(10 + len(corners) - 1)


def test_an_unsolved_point_is_infeasible(loop):
    found = every_point()
    found[3] = "ss_cold, 2.7 V: no operating point"
    chosen = study.outcome({}, None, found, 0.01, loop)
    assert not chosen.feasible and chosen.objective == study.UNREALISED_UA


def test_the_same_seed_gives_the_same_sizes(loop):
    coefficients = limits.check_tables()
    first, _ = study.run(loop, coefficients, seed=5, trials=12, workers=2, progress=False)
    second, _ = study.run(loop, coefficients, seed=5, trials=12, workers=2, progress=False)
    assert first.variables == second.variables
    assert first.design is not None and first.design.sizes == second.design.sizes
    assert first.design.reference == second.design.reference
    other, _ = study.run(loop, coefficients, seed=6, trials=12, workers=2, progress=False)
    assert other.variables != first.variables


def copy_tables(folder):
    for source in Path(lookup.FOLDER).glob("*.pkl"):
        (folder / source.name).symlink_to(source.resolve())
    shutil.copy(Path(lookup.FOLDER) / "mismatch.toml", folder / "mismatch.toml")


def failing_runs(tmp_path):
    garbled_loop = tmp_path / "garbled.loop.toml"
    garbled_loop.write_text("[values]\nr1 = \n")
    short_loop = tmp_path / "short.loop.toml"
    short_loop.write_text(Path(LOOP).read_text().replace("gbw_hz = ", "gbw_hertz = "))
    empty = tmp_path / "empty"
    empty.mkdir()
    garbled_table = tmp_path / "garbled_table"
    garbled_table.mkdir()
    copy_tables(garbled_table)
    (garbled_table / "pfet_ss_125.pkl").unlink()
    (garbled_table / "pfet_ss_125.pkl").write_bytes(b"not a pickle")
    garbled_mismatch = tmp_path / "garbled_mismatch"
    garbled_mismatch.mkdir()
    copy_tables(garbled_mismatch)
    (garbled_mismatch / "mismatch.toml").write_text("[nfet]\navt_mv_um = 'ten'\n")
    garbled_calibration = tmp_path / "garbled.calibration.toml"
    garbled_calibration.write_text("[gbw]\ntt = 1.02\n")
    return {"missing loop file": ["--loop", str(tmp_path / "none.loop.toml")],
            "garbled loop file": ["--loop", str(garbled_loop)],
            "loop file without G": ["--loop", str(short_loop)],
            "missing tables": ["--tables", str(empty)],
            "garbled table": ["--tables", str(garbled_table)],
            "garbled mismatch": ["--tables", str(garbled_mismatch)],
            "garbled calibration": ["--calibration", str(garbled_calibration)]}


def test_a_missing_or_garbled_input_fails_and_writes_nothing(tmp_path, capsys):
    for name, arguments in failing_runs(tmp_path).items():
        out = tmp_path / f"out_{name.replace(' ', '_')}"
        assert command.main(arguments + ["--trials", "2", "--quiet", "--out", str(out), "-j", "1"]) == 1, name
        assert "error:" in capsys.readouterr().err, name
        assert not out.exists() or not any(out.iterdir()), name


def loop_with_edge(tmp_path, old, new):
    text = Path(LOOP).read_text()
    assert old in text
    path = tmp_path / "ctdsm.loop.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("edge", [75, 85])
def test_the_loop_files_upper_edge_is_the_limit_the_study_holds(tmp_path, edge):
    loop = limits.read_loop(loop_with_edge(tmp_path, "upper_edge_deg = 85", f"upper_edge_deg = {edge}"))
    assert (loop.pm_low, loop.pm_high) == (55.0, float(edge))
    high = edge - limits.PM_HIGH_MARGIN_DEG
    for most, feasible in ((high - 0.01, True), (high + 0.01, False)):
        found = study.outcome({}, None, every_point({"pm_most_deg": most}), 0.01, loop)
        assert found.feasible is feasible, (edge, most)


@pytest.mark.parametrize("old, new, message", [
    ("upper_edge_deg = 85\n", "", "lacks upper_edge_deg"),
    ("upper_edge_deg = 85", "upper_edge_deg = 80", "not a costed phase margin"),
    ("upper_edge_deg = 85", "upper_edge_deg = 0", "not a costed phase margin"),
    ("upper_edge_deg = 85", 'upper_edge_deg = "85"', "not a costed phase margin"),
    ("phase_margin_deg = [55, 75]", "phase_margin_deg = [60, 75]", "not a costed phase margin"),
])
def test_a_loop_file_without_its_edges_fails(tmp_path, old, new, message):
    with pytest.raises(BuildError, match=message):
        limits.read_loop(loop_with_edge(tmp_path, old, new))


def test_the_inputs_are_read_before_the_study(tmp_path):
    with pytest.raises(BuildError, match="no loop file"):
        limits.read_loop(tmp_path / "none.loop.toml")
    with pytest.raises(BuildError, match="run make tables"):
        limits.check_tables(tmp_path)


def test_the_rc_of_the_corners_comes_from_the_res_and_cap_corners():
    rcs = {corner: limits.reference.rc(corner) for corner in ota.specification_corners(ota.LIMITS)}
    assert rcs["tt"] == pytest.approx(1.0)
    assert rcs["tt_cold"] == rcs["tt_hot"] == rcs["tt"]
    assert rcs["ss_cold"] == pytest.approx(1.29, abs=0.01)
    assert rcs["ff_hot"] == pytest.approx(0.75, abs=0.01)
    assert math.isclose(rcs["ss_cold"], rcs["ss_hot"]) and math.isclose(rcs["ff_cold"], rcs["ff_hot"])


def test_the_reference_current_goes_as_one_over_r():
    nfet = ota.table("nfet", "tt", 27)
    found = limits.reference.design_reference(nfet, 14.0, 1.0, 2e-6, 4)
    currents = {res: limits.reference.current_at(found, nfet, res) for res in ("low", "typical", "high")}
    # m1 is sized at VDS 1 V and runs at its VGS
    assert currents["typical"] == pytest.approx(2e-6, rel=0.05)
    assert currents["low"] > currents["typical"] > currents["high"]
    products = [current * limits.reference.xhigh_resistance(found.resistor_l_um, 1.41, res)
                for res, current in currents.items()]
    assert max(products) / min(products) < 1.1


def calibration_with(tmp_path, extra):
    """The committed calibration's GBW and phase-margin tables, and the extra text."""
    table = tomllib.loads(Path("sizes/ota.calibration.toml").read_text())
    lines = ["[gbw]"] + [f"{corner} = {value}" for corner, value in table["gbw"].items()]
    for use, entries in table["pm_deg"].items():
        lines += [f"[pm_deg.{use}]"] + [f"{corner} = {value}" for corner, value in entries.items()]
    path = tmp_path / "calibration.toml"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


EDGE = "\n[edge]\n" + "".join(f"{corner} = {5 + index / 10}\n" for index, corner in
                               enumerate(("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")))


def test_the_edge_calibration_gives_each_corner_its_scale(tmp_path):
    found = command.read_calibration(calibration_with(tmp_path, EDGE))
    assert found.edge_scale("tt") == 5.0 and found.edge_scale("ff_hot") == pytest.approx(5.6)
    assert command.read_calibration(calibration_with(tmp_path, "")).edge_scale("tt") == 1.0


@pytest.mark.parametrize("extra", [EDGE.replace("ff_hot = 5.6\n", ""), EDGE.replace("= 5.0", "= -5.0"),
                                   EDGE.replace("= 5.0", '= "a"'), EDGE.replace("= 5.0", "= 0")])
def test_a_garbled_edge_calibration_fails(tmp_path, extra):
    with pytest.raises(BuildError, match="edge"):
        command.read_calibration(calibration_with(tmp_path, extra))


def test_the_edge_scale_moves_the_edge_figure_by_the_spike(loop):
    sizes = tomllib.loads(Path(SIZES).read_text())
    one, two = (limits.evaluate_point(sizes, None, "tt", 3.6, loop, bias=4e-6, edge_scale=scale) for scale in (1, 2))
    spike = one["edge_v"] + limits.BEFORE_EDGE * one["excursion_v"]
    assert spike > 0 and two["edge_v"] - one["edge_v"] == pytest.approx(spike)
    assert one["excursion_v"] == two["excursion_v"] and one["noise_v"] == two["noise_v"]


def test_the_spread_calibration_scales_the_predicted_spread(tmp_path):
    path = calibration_with(tmp_path, '\n[iq_spread]\ncorner = "ss_cold"\nmeasured = 0.0994\npredicted = 0.0612\n')
    assert command.read_calibration(path).iq_spread == pytest.approx(0.0994 / 0.0612)
    assert command.read_calibration(calibration_with(tmp_path, "")).iq_spread == 1.0


@pytest.mark.parametrize("extra", ['\n[iq_spread]\ncorner = "ss_cold"\nmeasured = 0.0994\n',
                                   '\n[iq_spread]\ncorner = "xx"\nmeasured = 0.0994\npredicted = 0.0612\n',
                                   '\n[iq_spread]\ncorner = "ss_cold"\nmeasured = -0.1\npredicted = 0.0612\n',
                                   '\n[iq_spread]\ncorner = "ss_cold"\nmeasured = "a"\npredicted = 0.0612\n'])
def test_a_garbled_spread_calibration_fails(tmp_path, extra):
    with pytest.raises(BuildError, match="iq_spread"):
        command.read_calibration(calibration_with(tmp_path, extra))
