import numpy as np
import pytest

from hyaline_loop.files import BuildError
from hyaline_loop.loop import amplifiers, circuit, command, loopfile

LOOP_FILE = "sizes/ctdsm.loop.toml"


@pytest.fixture(scope="module")
def table():
    return loopfile.read(LOOP_FILE)


# two-pole amplifier

@pytest.mark.parametrize("margin", [55.0, 65.0, 75.0])
def test_second_pole_gives_its_phase_margin_at_unity_feedback(margin):
    pole = circuit.second_pole(margin)
    frequency = np.logspace(-2, 2, 400001)
    gain = 1 / (1j * frequency * (1 + 1j * frequency / pole))
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    assert 180 + np.degrees(np.angle(gain[crossing])) == pytest.approx(margin, abs=0.01)


def test_crossover_of_the_two_pole_amplifier_falls_below_its_gbw():
    # 0.82 of the gbw at 55 degrees and 0.97 at 75, as finding R24 gives
    for margin, crossover in ((55.0, 0.819), (75.0, 0.966)):
        ratio = np.tan(np.radians(90 - margin))
        assert circuit.second_pole(margin) * ratio == pytest.approx(crossover, abs=1e-3)


def test_second_pole_needs_a_margin_between_0_and_90():
    with pytest.raises(ValueError):
        circuit.second_pole(90.0)
    with pytest.raises(ValueError):
        circuit.StateSpace(circuit.elements(loopfile.loop_of(loopfile.read(LOOP_FILE))), phase_margin=60.0)


def test_two_pole_state_space_has_an_inner_state_for_each_amplifier(table):
    loop = loopfile.loop_of(table)
    space = circuit.StateSpace(circuit.elements(loop), gbw=10e6, phase_margin=60.0)
    assert space.states == ["c1", "c2", "ota1", "ota2", "ota1.inner", "ota2.inner"]
    # far above the gbw the amplifiers fall away at 40 dB a decade; the loop's own poles stay slow
    poles = np.linalg.eigvals(space.a)
    assert np.sum(np.abs(poles) > 2 * np.pi * 1e6) == 4


# fit

def test_fit_with_ideal_amplifiers_returns_the_ideal_values(table):
    ideal = loopfile.loop_of(table, "ideal")
    start = {key: ideal[key] * (1.2 if index % 2 else 0.8) for index, key in enumerate(amplifiers.FITTED)}
    found = amplifiers.fit(ideal, table["ntf"]["design_rc"], None, start=start)
    for key in amplifiers.FITTED:
        assert found.loop[key] == pytest.approx(ideal[key], rel=1e-3), key
    assert found.residual < 1e-6


def test_values_are_the_fit_of_the_ideal_loop_for_g(table):
    found = table["ntf"]
    parameters = (found["out_of_band_gain"], found["zero_fraction"], found["design_rc"])
    ideal, fitted = command.build(parameters, found["a1"], found["second_scale"], table["amplifiers"]["gbw_hz"])
    for key in loopfile.VALUES:
        assert ideal[key] == pytest.approx(table["ideal"][key], rel=1e-6), key
        assert fitted.loop[key] == pytest.approx(table["values"][key], rel=1e-5), key


def test_fit_brings_the_pulse_response_back(table):
    loop, ideal = loopfile.loop_of(table), loopfile.loop_of(table, "ideal")
    rc, gbw = table["ntf"]["design_rc"], table["amplifiers"]["gbw_hz"]
    target, _ = amplifiers.response(ideal, rc)
    fitted, _ = amplifiers.response(loop, rc, gbw / rc, amplifiers.DESIGN_MARGIN)
    unfitted, _ = amplifiers.response(ideal, rc, gbw / rc, amplifiers.DESIGN_MARGIN)
    scale = np.abs(target).max()
    assert np.abs(fitted - target).max() < 0.2 * np.abs(unfitted - target).max()
    assert np.abs(fitted - target).max() / scale == pytest.approx(table["amplifiers"]["fit_largest_error"], rel=1e-3)


def test_pulse_response_by_hand():
    # one integrator's worth: with rz, c2, the divider and the second dac gone, v2 is v1 through
    # an ideal second integrator; a lone first integrator steps v1 by the pulse area over r1 c1
    loop = {"fs_ratio": 0.3, "r1": 100e3, "c1": 5e-12, "r2": 100e3, "c2": 5e-12, "rz": 1e-3, "divider": 1e-9,
            "divider_ohm": 1e6, "dac1_ratio": 1.0, "dac2_ratio": 1e-12, "alpha": 0.5, "beta": 1.5, "retime": 0.0}
    samples, _ = amplifiers.response(loop, 1.0, count=4)
    a1 = a2 = 250e-9 / (100e3 * 5e-12)
    # a high decision sinks 0.3/r1 from vg1 from 0.5 to 1.5 periods, so v1 ramps up by 0.3 a1 over the
    # pulse, and the inverting second integrator takes v2 down by a2 times the area under v1; l is minus v2
    areas = [0.5 ** 2 / 2, 0.5 + 0.5, 1.0 + 1.0, 2.0 + 1.0]
    assert samples == pytest.approx([0.3 * a1 * a2 * area for area in areas], rel=1e-6)


# window

def points(costs):
    return {amplifiers.Point(rc, 1e-9, factor, 55.0): cost for (rc, factor), cost in costs.items()}


def test_window_is_met_just_inside_the_limit_and_missed_just_past_it():
    inside = points({(0.59, 0.8): (0.5, 0.25 - 1e-6), (0.59, 1.2): (0.2, 0.1)})
    past = points({(0.59, 0.8): (0.2, 0.1), (0.59, 1.2): (1.0 + 1e-6, 0.0)})
    assert amplifiers.met(inside)
    assert not amplifiers.met(past)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pick_over_rc_and_factor_in_both_orders(order):
    costs = {(0.59, 0.8): (0.3, 0.1), (1.55, 1.2): (0.6, 0.05), (0.75, 1.0): (0.65, 0.0)}
    found = points(dict(list(costs.items())[::order]))
    worst = amplifiers.worst(found)
    assert (worst.rc, worst.factor) == (1.55, 1.2)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        amplifiers.worst({})


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_passing_centre_in_both_orders(order):
    results = dict(list({6e6: False, 8e6: True, 10e6: True}.items())[::order])
    assert amplifiers.lowest(results) == 8e6
    assert amplifiers.lowest({6e6: False, 8e6: False}) is None


def test_cost_is_paired_record_by_record():
    mean, error = amplifiers.paired([70.0, 66.0, 68.0], [69.0, 65.0, 66.0])
    assert mean == pytest.approx(4 / 3)
    assert error == pytest.approx(np.std([1.0, 1.0, 2.0], ddof=1) / np.sqrt(3))


def test_window_costs_pair_the_ideal_loop_with_the_loop_at_each_point(table):
    loop, ideal = loopfile.loop_of(table), loopfile.loop_of(table, "ideal")
    gbw = table["amplifiers"]["gbw_hz"]
    found = amplifiers.window_costs(ideal, loop, gbw, [amplifiers.Point(1.0, 1e-9, 1.0, 55.0)], records=8,
                                    seed=3, workers=1)
    # the same run by hand: the ideal loop and the loop at gbw, both at the 1 ns edges
    from hyaline_loop.loop import span
    edges = amplifiers.edges(1e-9)
    reference = span.quick(ideal, 1.0, 8, 3, edges=edges)
    other = span.quick(loop, 1.0, 8, 3, edges=edges, gbw=gbw, phase_margin=55.0)
    assert list(found.values())[0] == pytest.approx(amplifiers.paired(reference, other))


# loop file

@pytest.mark.parametrize("old, new, message", [
    ("gbw_hz = ", "gbw = ", "lacks gbw_hz"),
    ("gbw_hz = ", "gbw_hz = -", "not a positive number"),
    ("window = [0.8, 1.2]", "window = [1.2, 0.8]", "two rising numbers"),
    ("window = [0.8, 1.2]", "window = [0.8]", "two rising numbers"),
    ("window = [0.8, 1.2]", "windows = [0.8, 1.2]", "lacks window"),
    ("phase_margin_deg = [55, 75]", "phase_margin_deg = [55, 95]", "two rising numbers"),
    ("[amplifiers]", "[amplifier]", r"no \[amplifiers\] table"),
])
def test_loop_file_with_a_missing_or_garbled_gbw_or_window_fails(tmp_path, old, new, message):
    text = open(LOOP_FILE).read()
    assert old in text
    path = tmp_path / "loop.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BuildError, match=message):
        loopfile.read(path)
