import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from conftest import built_design

from hyaline_loop import spice
from hyaline_loop.benches import step
from hyaline_loop.files import BuildError
from hyaline_loop.gmid import ota

LIMITS = "signoff/ctdsm.limits.toml"
SIZES = "sizes/ota.toml"
BENCH = "benches/step.sp"
INCLUDE = ".include $ROOT/build/netlist/design.spice\n"
TRANSIENT = "tran 0.5n 1.6u 0 0.5n\n"
# the hand calculation's point, and the point of the second simulation, where rise and fall differ most
HAND = ("tt", 3.6)
SECOND = ("ss_cold", 2.7)
# the deck's step times and the half period read after each dac edge
RISE, FALL, END, FLIP, BACK, EDGES, WINDOW = 0.2e-6, 0.9e-6, 1.6e-6, 0.3e-6, 1.0e-6, (0.5e-6, 1.2e-6), 125e-9


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return built_design(tmp_path_factory.mktemp("built"), SIZES)


def deck(point, parameters, cell, transient=TRANSIENT):
    name, vdd = point
    corner = next(corner for corner in spice.corners(LIMITS) if corner["name"] == name)
    text = Path(BENCH).read_text()
    if INCLUDE not in text or TRANSIENT not in text:
        raise BuildError(f"{BENCH}: no include of the design parameter file or no transient of 0.5 ns steps")
    body = text.split("\n", 1)[1].replace(INCLUDE, f".include {parameters}\n").replace(TRANSIENT, transient)
    header = spice.header(corner["process"], corner["temp"], vdd, corner.get("res", "typ"))
    return f"* step at {name}, {vdd} V\n{header}.include {cell}\n{body}"


def second_transient():
    return ("tran 0.1n 1.6u 0 0.1n\n"
            "wrdata waves.txt v(out_follower) v(out_int1) v(out_int2) v(vg1)-v(vcm) v(vg1_ramp)-v(vcm)\n")


@pytest.fixture(scope="module")
def runs(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("step")
    jobs = {"hand": (HAND, TRANSIENT), "bench": (SECOND, TRANSIENT), "second": (SECOND, second_transient())}

    def run(key):
        point, transient = jobs[key]
        return key, spice.run(deck(point, *built[:2], transient), folder / key)

    with ThreadPoolExecutor(max_workers=3) as pool:
        logs = dict(pool.map(run, jobs))
    return {"hand": step.figures(logs["hand"]), "bench": step.figures(logs["bench"]),
            "waves": folder / "second" / "waves.txt"}


@pytest.fixture(scope="module")
def hand(built):
    values = built[2]
    name, vdd = HAND
    with open(SIZES, "rb") as handle:
        sizes = tomllib.load(handle)
    conditions = ota.conditions(name, vdd)
    figures = ota.evaluate(sizes, conditions, ota.uses(values), ota.rail(values, vdd))
    parts = ota.devices(sizes, conditions)
    point = ota.operating_point(parts, vdd, ota.bias_current(sizes))
    output = ota.output_stage(parts, point, point["gates"])
    full = values["fs_ratio"] * vdd
    dac = full * values["dac1_ratio"] / values["r1_ohm"]
    signal = full / 2 / values["r1_ohm"]
    # the first integrator's loop gain crosses unity well under gm over the Miller capacitance
    turn = 2 * math.pi * figures["uses"]["int1"]["crossover_hz"]
    return {"slew_v_per_us": (figures["slew_rise_v_per_s"] / 1e6, figures["slew_fall_v_per_s"] / 1e6),
            "ramp_mv": (dac + signal) / values["c1_f"] / turn * 1e3,
            # the dac's reversal reaches the output through c1 before the first stage answers, and the virtual ground
            # starts from the ramp before the edge, on the other side of vcm
            "edge_mv": (2 * dac / (output["mpo"].gm + output["mno"].gm) - (dac - signal) / values["c1_f"] / turn) * 1e3}


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss on the sizes of calibration round 3: the follower slews up at 8.26 V/us at tt "
                          "and 3.6 V against 12.41 V/us by hand, the tails over the Miller capacitors, 33% off where 20% "
                          "is allowed")
def test_slew_rate_agrees_with_the_tails_over_the_miller_capacitors(runs, hand):
    found = runs["hand"]
    rise, fall = hand["slew_v_per_us"]
    for use in ("follower", "int1"):
        assert found[f"{use}_slew_rise_v_per_us"] == pytest.approx(rise, rel=0.2)
        assert found[f"{use}_slew_fall_v_per_us"] == pytest.approx(fall, rel=0.2)


def test_virtual_ground_of_the_ramp_agrees_with_slope_over_two_pi_times_the_crossover(runs, hand):
    assert runs["hand"]["vg1_ramp_mv"] == pytest.approx(hand["ramp_mv"], rel=0.15)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="vg1_edge_mv is more than 35% over the hand figure of 2 I1 over gm of mpo and mno, less the "
                          "ramp before the edge: 67.2 mV against 49.6 mV at tt and 3.6 V on the hand-sized design, and "
                          "36.0 against -6.1 mV on the sizes of calibration round 3, whose output pair of 840 and 212 um "
                          "leaves the raw spike under the ramp; the study scales the spike by the step bench's edge "
                          "scale instead")
def test_virtual_ground_after_the_edge_agrees_with_the_dac_step_over_the_output_pair(runs, hand):
    assert runs["hand"]["vg1_edge_mv"] == pytest.approx(hand["edge_mv"], rel=0.35)


def level(time, values, at):
    return float(np.interp(at, time, values))


def crossing(time, values, start, target, sense):
    """First time after start at which values pass target in the given sense, interpolated."""
    after = time >= start
    time, values = time[after], values[after] if sense == "rise" else -values[after]
    target = target if sense == "rise" else -target
    beyond = np.nonzero(values >= target)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        raise AssertionError(f"no {sense} through {target} V after {start} s")
    index = beyond[0]
    share = (target - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def waves(path):
    table = np.loadtxt(path)
    return table[:, 0], {name: table[:, 2 * column + 1] for column, name in
                           enumerate(("follower", "int1", "int2", "edge", "ramp"))}


def test_slew_rates_agree_with_a_second_simulation_of_finer_steps(runs):
    found = runs["bench"]
    time, outputs = waves(runs["waves"])
    for use in ("follower", "int1"):
        start, high, back = (level(time, outputs[use], at) for at in (RISE - 10e-9, FALL - 10e-9, END - 10e-9))
        for sense, (edge, low, top) in {"rise": (RISE, start, high), "fall": (FALL, high, back)}.items():
            early = crossing(time, outputs[use], edge, low + 0.2 * (top - low), sense)
            late = crossing(time, outputs[use], edge, low + 0.8 * (top - low), sense)
            second = 0.6 * abs(top - low) / (late - early) / 1e6
            assert found[f"{use}_slew_{sense}_v_per_us"] == pytest.approx(second, rel=0.05), (use, sense)


def test_second_integrator_peak_slopes_agree_with_a_second_simulation_of_finer_steps(runs):
    found = runs["bench"]
    time, outputs = waves(runs["waves"])
    slope = np.gradient(outputs["int2"], time)
    rising = (time >= FLIP) & (time <= FLIP + WINDOW)
    falling = (time >= BACK) & (time <= BACK + WINDOW)
    assert found["int2_slope_rise_v_per_us"] == pytest.approx(slope[rising].max() / 1e6, rel=0.1)
    assert found["int2_slope_fall_v_per_us"] == pytest.approx(-slope[falling].min() / 1e6, rel=0.1)


def test_virtual_ground_readings_agree_with_a_second_simulation_of_finer_steps(runs):
    found = runs["bench"]
    time, readings = waves(runs["waves"])
    for case in ("edge", "ramp"):
        read = [np.abs(readings[case][(time >= edge) & (time <= edge + WINDOW)]).max() for edge in EDGES]
        assert found[f"vg1_{case}_mv"] == pytest.approx(max(read) * 1e3, rel=0.05), case
