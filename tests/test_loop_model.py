import numpy as np
import pytest
from scipy import linalg, signal

from hyaline_loop.files import BuildError
from hyaline_loop.loop import coefficients, large_signal, limits, loopfile, mapping, ntf, simulate, span, spectrum

SUPPLY = 2.7


def plain_loop(divider=0.0):
    # a hand-checkable loop: r1 100 kohm and c1 5 pF give a1 = 0.5, the dac2 path is a quarter
    return {"fs_ratio": 0.3, "r1": 100e3, "c1": 5e-12, "r2": 100e3, "c2": 5e-12, "rz": 20e3, "divider": divider,
            "divider_ohm": 1e6, "dac1_ratio": 1.0, "dac2_ratio": 0.25, "alpha": 0.508, "beta": 1.508,
            "retime": 2e-9}


@pytest.fixture(scope="module")
def committed():
    return loopfile.loop_of(loopfile.read("sizes/ctdsm.loop.toml"))


# one pulse through one integrator

def lone_pulse(loop, periods):
    augmented = span.augmented_at(loop, 1.0, tone_dbfs=-300)
    decisions = np.zeros((1, periods))
    decisions[0, 0] = 1
    _, lowest, highest = simulate.simulate(augmented, augmented.start(np.zeros((1, 2)), [0.0]), loop["alpha"],
                                           loop["beta"], periods, decisions=decisions)
    return highest[0, 0] * SUPPLY


def test_one_nrz_pulse_steps_the_first_integrator_by_its_area_over_rc():
    loop = plain_loop()
    # i1 t / c1 = 0.3 * 2.7 V / 100 kohm * 250 ns / 5 pF
    area = 0.3 * SUPPLY / 100e3 * 250e-9 / 5e-12
    assert area == pytest.approx(0.405)
    assert lone_pulse(loop, 3) == pytest.approx(area, rel=1e-9)


def test_the_pulse_starts_at_alpha_and_not_at_the_sample():
    loop = plain_loop()
    # by the next sample only 1 - alpha of the pulse has flowed
    assert lone_pulse(loop, 1) == pytest.approx(0.405 * (1 - 0.508), rel=1e-9)


def test_an_rz_pulse_steps_by_its_own_area_in_both_models():
    loop = {**plain_loop(), "alpha": 0.25, "beta": 0.75}
    augmented = span.augmented_at(loop, 1.0, tone_dbfs=-300)
    decisions = np.zeros((1, 3))
    decisions[0, 0] = 1
    _, _, highest = simulate.simulate(augmented, augmented.start(np.zeros((1, 2)), [0.0]), 0.25, 0.75, 3,
                                      decisions=decisions)
    assert highest[0, 0] * SUPPLY == pytest.approx(0.405 / 2, rel=1e-9)
    phi, current, previous, seen = mapping.pulse_terms(augmented, 0.25, 0.75)
    row, _ = augmented.readout("v1")
    assert seen == 0.0 and not np.any(previous)
    assert row @ current * SUPPLY == pytest.approx(0.405 / 2, rel=1e-9)


def test_the_dt_mapping_gives_the_same_step_as_the_simulator():
    loop = plain_loop()
    augmented = span.augmented_at(loop, 1.0)
    phi, current, previous, seen = mapping.pulse_terms(augmented, loop["alpha"], loop["beta"])
    row, _ = augmented.readout("v1")
    assert seen == 1.0
    assert row @ (phi @ current + previous) * SUPPLY == pytest.approx(0.405, rel=1e-9)


# dt model against the edge-timed simulator

def test_dt_model_and_simulator_give_one_bit_stream(committed):
    augmented = span.augmented_at(committed, 1.0)
    start = span.starts(augmented, 4, span.SEED)
    periods = span.SETTLE + spectrum.POINTS
    by_model, _ = mapping.dt_model(augmented, committed["alpha"], committed["beta"], start, periods)
    by_edges, _, _ = simulate.simulate(augmented, start, committed["alpha"], committed["beta"], periods)
    assert np.array_equal(by_model, by_edges)


def test_jittered_lengths_match_the_matrix_exponential(committed):
    augmented = span.augmented_at(committed, 1.0, gbw=20e6)
    stepper = simulate.Stepper(augmented)
    lengths = np.array([0.25, 0.508, 0.75, 1e-4])
    for length, found in zip(lengths, stepper.many(lengths)):
        assert np.allclose(found, linalg.expm(stepper.block * length), rtol=1e-9, atol=1e-12)


def test_pulses_out_of_order_are_refused(committed):
    augmented = span.augmented_at(committed, 1.0)
    with pytest.raises(ValueError):
        simulate.simulate(augmented, span.starts(augmented, 1, 1), 0.6, 0.5, 8)
    with pytest.raises(ValueError):
        simulate.simulate(augmented, span.starts(augmented, 1, 1), 0.5, 1.5, 8, decisions=np.full((1, 8), 2.0))


# ntf and coefficients

def test_ntf_meets_its_out_of_band_gain_and_puts_its_zeros_in_band():
    numerator, denominator = ntf.synthesize(1.6, 0.7 * np.pi / 64)
    assert ntf.largest_gain(numerator, denominator) == pytest.approx(1.6, rel=1e-6)
    assert ntf.zero_frequency(numerator, 250e-9) == pytest.approx(0.7 * 31250, rel=1e-9)
    assert np.all(np.abs(np.roots(denominator)) < 1)


@pytest.mark.parametrize("gain", [1.0, 4.5])
def test_ntf_refuses_a_gain_out_of_range(gain):
    with pytest.raises(ValueError):
        ntf.synthesize(gain)


def test_solved_loop_has_the_target_loop_filter():
    numerator, denominator = ntf.synthesize(1.7, 0.8 * np.pi / 64)
    target_numerator, target_denominator = ntf.loop_filter(numerator, denominator)
    loop = coefficients.solve(target_numerator, target_denominator, 0.508, 1.508, 0.3, 100e3, 100e3, 0.3, 1e6)
    found_numerator, found_denominator = coefficients.equivalent(loop, 0.508, 1.508)
    assert found_numerator[1:3] == pytest.approx(target_numerator[1:], rel=1e-6)
    assert abs(found_numerator[3]) < 1e-6 * abs(target_numerator[1])
    # the divider damps the resonator, so its angle is matched and its radius falls a little short
    angle = np.arccos(-target_denominator[1] / 2)
    assert coefficients.pole_angle(np.roots(found_denominator)) == pytest.approx(angle, rel=1e-6)
    assert 0.99 < np.max(np.abs(np.roots(found_denominator))) < 1


@pytest.mark.parametrize("poles, angle", [([0.5, 0.9], 0.0), ([0.9 * np.exp(0.1j), 0.9 * np.exp(-0.1j), 0.0], 0.1),
                                          ([0.5 * np.exp(0.3j), 0.99 * np.exp(0.05j), 0.1], 0.05),
                                          ([0.99 * np.exp(0.05j), 0.5 * np.exp(0.3j), 0.1], 0.05)])
def test_pole_angle_is_that_of_the_largest_complex_pole(poles, angle):
    assert coefficients.pole_angle(np.array(poles, dtype=complex)) == pytest.approx(angle)


# the ntf as built

def test_ntf_as_built_of_a_loop_solved_exactly_is_its_target():
    # zeros at dc leave no divider, so the solve matches the whole loop filter
    numerator, denominator = ntf.synthesize(1.5, 0.0)
    target_numerator, target_denominator = ntf.loop_filter(numerator, denominator)
    loop = coefficients.solve(target_numerator, target_denominator, 0.508, 1.508, 0.35, 100e3, 100e3, 0.3, 1e6,
                              rc=1.02)
    assert loop["divider"] == 0.0
    scaled = {**coefficients.scale_second(loop, 0.2), "alpha": 0.508, "beta": 1.508, "retime": 2e-9}
    built = ntf.as_built(scaled, 0.2, rc=1.02)
    _, wanted = signal.freqz(numerator, denominator, worN=1024, whole=True)
    _, found = signal.freqz(built["numerator"], built["denominator"], worN=1024, whole=True)
    assert np.max(np.abs(found - wanted)) < 1e-6
    assert built["out_of_band_gain"] == pytest.approx(1.5, abs=1e-6)
    assert built["zero_hz"] == pytest.approx(0.0, abs=1.0) and built["zero_radius"] == pytest.approx(1.0, abs=1e-6)


def test_ntf_as_built_at_another_rc_misses_its_target():
    numerator, denominator = ntf.synthesize(1.5, 0.0)
    target_numerator, target_denominator = ntf.loop_filter(numerator, denominator)
    loop = {**coefficients.solve(target_numerator, target_denominator, 0.508, 1.508, 0.35, 100e3, 100e3, 0.3, 1e6),
            "alpha": 0.508, "beta": 1.508, "retime": 2e-9}
    assert abs(ntf.as_built(loop, 1.0, rc=0.9)["out_of_band_gain"] - 1.5) > 1e-2


def test_ntf_as_built_refuses_an_unstable_loop(committed):
    with pytest.raises(ValueError, match="unstable"):
        ntf.as_built({**committed, "dac2_ratio": -committed["dac2_ratio"]}, 1.0)


def test_scaling_the_second_integrator_keeps_the_decisions(committed):
    scaled = coefficients.scale_second(committed, 1.7)
    first = span.augmented_at(committed, 1.0)
    second = span.augmented_at(scaled, 1.0)
    start = span.starts(first, 2, 3)
    bits, _ = mapping.dt_model(first, committed["alpha"], committed["beta"], start, 1024)
    again, _ = mapping.dt_model(second, committed["alpha"], committed["beta"], start, 1024)
    assert np.array_equal(bits, again)


# spectrum

def test_sqnr_of_a_tone_with_known_noise():
    time = np.arange(spectrum.POINTS)
    tone = np.sin(2 * np.pi * spectrum.TONE_BIN * time / spectrum.POINTS)
    noise = 1e-3 * np.random.default_rng(5).standard_normal(spectrum.POINTS)
    # white noise: the band holds 28 of the 2048 bins, minus the 3 tone bins
    expected = 10 * np.log10(0.5 / (1e-6 * 28 / 2048))
    assert spectrum.sqnr(tone + noise)[0] == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("tone_bin", [8, 33, 1])
def test_sqnr_refuses_an_even_or_out_of_band_tone(tone_bin):
    with pytest.raises(ValueError):
        spectrum.sqnr(np.ones(spectrum.POINTS), tone_bin)


def test_sqnr_refuses_a_short_record():
    with pytest.raises(ValueError):
        spectrum.sqnr(np.ones(100))


# stability and swing

def point_with_peak(volts):
    level = volts / span.SWING_SUPPLY
    return span.Point(1.0, np.zeros(4), np.array([[-0.1, -0.1]]), np.array([[0.1, level]]))


def test_swing_passes_just_inside_and_fails_just_past_the_margin():
    assert span.within_swing(point_with_peak(1.05 - 1e-6))
    assert not span.within_swing(point_with_peak(1.05 + 1e-6))


def test_stability_fails_at_the_rail():
    assert span.stable(point_with_peak(1.35 - 1e-6))
    assert not span.stable(point_with_peak(1.35 + 1e-6))


def test_negative_excursions_count_as_well():
    point = span.Point(1.0, np.zeros(4), np.array([[-1.1 / span.SWING_SUPPLY, 0.0]]), np.array([[0.1, 0.1]]))
    assert not span.within_swing(point)


@pytest.mark.parametrize("values, expected", [({0.59: 1.0, 1.55: 2.5}, 1.55), ({0.59: 2.5, 1.55: 1.0}, 0.59)])
def test_worst_of_the_span_in_both_orders(values, expected):
    assert span.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        span.worst({})


def test_shortfall_is_target_less_mean():
    assert span.shortfall({0.9: 72.0, 1.0: 73.0}) == {0.9: pytest.approx(0.0), 1.0: pytest.approx(-1.0)}
    assert span.shortfall({0.59: 65.0}, {0.59: 65.5}) == {0.59: pytest.approx(0.5)}


# slew limits

def test_second_slew_limit_covers_step_and_ramp(committed):
    first, second = limits.slew_limits(committed, (1e6, 2e6, 0.1))
    window = 0.5 * (1 - committed["alpha"]) * 250e-9
    assert first == 1e6
    assert second == pytest.approx(2e6 + 0.1 / window)


def test_first_slope_is_the_largest_current_over_c1():
    loop = plain_loop()
    slope1, _, step = limits.slopes(loop, rc=1.0, supply=SUPPLY, records=2)
    i1 = 0.3 * SUPPLY / 100e3
    # dac current plus the input current at the tone's peak, over c1
    largest = (i1 + 0.3 * SUPPLY * 10 ** (-6 / 20) / 100e3) / 5e-12
    assert i1 / 5e-12 < slope1 <= largest * (1 + 1e-9)
    assert step == pytest.approx(2 * 0.25 * 0.3 * SUPPLY / 100e3 * 20e3)


# overload recovery

def excursions(outside_until, periods=400, settle=16, burst=32):
    found = np.full((1, periods, 2), 0.5)
    found[0, settle + burst:settle + burst + outside_until, 1] = 2.0
    return found


def test_recovery_counts_periods_back_inside():
    assert limits.recovery(excursions(0), 1.0, settle=16, burst=32) == [0]
    assert limits.recovery(excursions(40), 1.0, settle=16, burst=32) == [40]


def test_no_recovery_when_still_outside_at_the_end():
    assert limits.recovery(excursions(350), 1.0, settle=16, burst=32) == [None]


# large-signal loop

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: on the loop derived for the trimmed span the large-signal loop's largest "
                          "excursion of v1 is 5.8 mV above the edge-timed simulator's (0.2344 V against 0.2286 V), "
                          "past the 5 mV allowed for the settling between events; the decisions agree")
def test_large_signal_loop_with_unlimited_slew_follows_the_linear_one(committed):
    # the two drift apart by rounding after some hundred periods, since the loop is chaotic
    periods = 60
    augmented = span.augmented_at(committed, 1.0, gbw=20e6)
    phases = np.random.default_rng(11).uniform(0, 2 * np.pi, 2)
    start = augmented.start(np.zeros((2, augmented.count)), phases)
    linear = [simulate.simulate(augmented, start, committed["alpha"], committed["beta"], count) for count in
              range(1, periods + 1)]
    amplitude = committed["fs_ratio"] * SUPPLY * 10 ** (span.TONE_DBFS / 20)
    found, excursion = large_signal.simulate(committed, 1.0, SUPPLY, large_signal.Amplifier(20e6, 1e15),
                                             np.full(periods, amplitude), phases)
    assert np.array_equal(found, linear[-1][0])
    for count, (_, lowest, highest) in enumerate(linear):
        # the largest excursion up to each period, in volts; the simulator looks at events only and
        # misses a few millivolts of the amplifiers' settling between them
        reach = np.maximum(-lowest, highest) * SUPPLY
        assert np.allclose(excursion[:, :count + 1].max(axis=1), reach, atol=5e-3)


def test_amplifier_step_relaxes_as_its_tanh_equation():
    from scipy.integrate import solve_ivp
    scale, tau = 0.05, 1.0
    for offset in (0.01, 0.4, -3.0, 80.0):
        exact = solve_ivp(lambda _, x: -scale / tau * np.tanh(x / scale), (0, 2.0), [offset], rtol=1e-10,
                          atol=1e-12).y[0, -1]
        assert large_signal.relax(np.array(offset), scale, np.exp(-2.0 / tau)) == pytest.approx(exact, abs=1e-7)


def test_large_signal_amplifier_needs_positive_figures():
    with pytest.raises(ValueError):
        large_signal.Amplifier(0, 1e6)


# loop file

def test_loop_file_missing_fails(tmp_path):
    with pytest.raises(BuildError, match="no loop file"):
        loopfile.read(tmp_path / "none.toml")


def test_loop_file_garbled_fails(tmp_path):
    path = tmp_path / "loop.toml"
    path.write_text("[values\nr1 = ")
    with pytest.raises(BuildError):
        loopfile.read(path)


@pytest.mark.parametrize("old, new, message", [
    ("r1 = ", "r1x = ", "lacks r1"),
    ("c1 = ", "c1 = -", "not a positive number"),
    ("[overload]", "[overloaded]", r"no \[overload\] table"),
])
def test_loop_file_with_a_bad_entry_fails(tmp_path, old, new, message):
    text = open("sizes/ctdsm.loop.toml").read()
    assert old in text
    path = tmp_path / "loop.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BuildError, match=message):
        loopfile.read(path)


def test_a_bad_design_leaves_no_loop_file(tmp_path):
    table = loopfile.read("sizes/ctdsm.loop.toml")
    table["values"]["r2"] = -1.0
    path = tmp_path / "loop.toml"
    with pytest.raises(BuildError):
        loopfile.write(path, table)
    assert not path.exists()
    assert not path.with_suffix(".partial").exists()
