import numpy as np
import pytest

from hyaline_loop.loop import architectures, delay, delay_report, loopfile, mapping, simulate, span, spectrum, statespace

REPORT = "doc/delay-study.md"


@pytest.fixture(scope="module")
def design():
    return loopfile.read("sizes/ctdsm.loop.toml")


def table(model, inputs):
    return np.asarray(inputs), model.seconds(inputs)


@pytest.mark.parametrize("model", [delay.Model(200e-12, 0.2e-12, 2.0), delay.Model(1.5e-9, 3e-14, 1.3)])
def test_fit_returns_the_model_of_a_synthetic_table(model):
    inputs = np.geomspace(1e-5, 0.1, 13)
    # both signs of input give the same delay
    inputs[::2] *= -1
    found = delay.fit(*table(model, inputs))
    assert found.d0 == pytest.approx(model.d0, rel=1e-6)
    assert found.d1 == pytest.approx(model.d1, rel=1e-5)
    assert found.x1 == pytest.approx(model.x1, rel=1e-6)


@pytest.mark.parametrize("delays, says", [
    (np.full(8, 2e-10), "does not vary"),
    (np.linspace(2e-10, 3e-10, 8), "does not grow as the input falls"),
    (2e-10 + 1e-11 * np.sin(np.arange(8.0)) ** 2, "does not grow|does not follow"),
])
def test_fit_refuses_a_table_that_cannot_set_the_model(delays, says):
    with pytest.raises(ValueError, match=says):
        delay.fit(np.geomspace(1e-5, 0.1, 8), delays)


def test_fit_refuses_too_few_or_garbled_points():
    model = delay.Model(200e-12, 0.2e-12, 2.0)
    with pytest.raises(ValueError, match="four or more"):
        delay.fit(*table(model, [1e-4, 1e-3, 1e-2]))
    with pytest.raises(ValueError, match="finite, nonzero"):
        delay.fit(*table(model, [0.0, 1e-4, 1e-3, 1e-2, 0.1]))
    with pytest.raises(ValueError, match="one delay for each input"):
        delay.fit([1e-4, 1e-3, 1e-2, 1e-1], [1e-9, 1e-10])


def test_table_file_and_its_faults(tmp_path):
    model = delay.Model(200e-12, 0.2e-12, 2.0)
    path = tmp_path / "delay.csv"
    inputs = np.geomspace(1e-5, 0.1, 9)
    path.write_text("input_v,delay_s\n" + "".join(f"{v:.9g},{d:.9g}\n" for v, d in zip(*table(model, inputs))))
    assert delay.fit(*delay.read_table(path)).x1 == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(ValueError, match="cannot read the delay table"):
        delay.read_table(tmp_path / "absent.csv")
    path.write_text("volts,seconds\n1e-3,2e-10\n")
    with pytest.raises(ValueError, match="header input_v,delay_s"):
        delay.read_table(path)
    path.write_text("input_v,delay_s\n1e-3,2e-10\n1e-2,fast\n")
    with pytest.raises(ValueError, match="line 3 is not two numbers"):
        delay.read_table(path)
    path.write_text("")
    with pytest.raises(ValueError, match="header"):
        delay.read_table(path)


def test_level_by_hand():
    model = delay.Model(200e-12, 0.2e-12, 2.0)
    # (0.2 ps V^2 / (124 ns - 0.2 ns))^(1/2)
    assert model.level(124e-9) == pytest.approx(1.2710e-3, rel=1e-4)
    assert model.seconds([model.level(124e-9)])[0] == pytest.approx(124e-9)
    assert delay.Model(200e-12, 0.0, 2.0).level(124e-9) == 0.0
    with pytest.raises(ValueError, match="alone reaches the budget"):
        model.level(150e-12)
    with pytest.raises(ValueError, match="d1 >= 0"):
        delay.Model(200e-12, -1e-15, 2.0)


def one_integrator():
    # x' = -u, the comparator reading x
    return statespace.Space(["x"], [[0.0]], [1.0], [-1.0], [1.0])


def test_delayed_nrz_pulse_through_one_integrator_by_hand():
    # decisions +1 then -1, each edge moved by the delay of its decision's own input
    model = delay.Model(2e-11, 4e-12, 2.0)
    period = 1e-9
    augmented = mapping.Augmented(one_integrator(), 0.0, 1.0)
    start = augmented.start(np.array([[0.5]]), [0.0])
    sampled = np.zeros((1, 3))
    simulate.simulate(augmented, start, 0.0, 1.0, 3, "y", watch=("y",), decisions=[[1.0, -1.0, 1.0]],
                      sampled=sampled, delay=delay.Delay(model, period))
    first = (2e-11 + 4e-12 / 0.5 ** 2) / period
    # the +1 pulse starts at the first delay and is still on for the first part of the next period
    after_one = 0.5 - (1 - first)
    second = (2e-11 + 4e-12 / after_one ** 2) / period
    after_two = after_one - second + (1 - second)
    assert sampled[0] == pytest.approx([0.5, after_one, after_two], abs=1e-12)
    # against an undelayed pair of pulses, which cancel, the +1 pulse loses the first delay and
    # gains the second, and the -1 pulse loses the second
    assert after_two - 0.5 == pytest.approx(first - 2 * second, abs=1e-12)


def test_delay_of_a_constant_model_is_the_fixed_edge():
    loop = delay.letter_loop()
    augmented = mapping.Augmented(loop, 0.5, spectrum.tone_frequency())
    start = span.starts(augmented, 3, 4)
    fixed, _, _ = simulate.simulate(augmented, start, 0.2, 1.2, 400, "y", watch=("y",))
    moved, _, _ = simulate.simulate(augmented, start, 0.0, 1.0, 400, "y", watch=("y",),
                                    delay=delay.Delay(delay.Model(200e-12, 0.0, 2.0), 1e-9))
    assert np.array_equal(fixed, moved)


def test_delay_outside_the_period_fails():
    augmented = mapping.Augmented(one_integrator(), 0.0, 1.0)
    start = augmented.start(np.array([[0.5]]), [0.0])
    with pytest.raises(ValueError, match="outside its own period"):
        simulate.simulate(augmented, start, 0.0, 1.0, 3, "y", watch=("y",), delay=lambda values: np.full(1, 1.2))
    with pytest.raises(ValueError, match="NRZ pulse"):
        simulate.simulate(augmented, start, 0.0, 0.5, 3, "y", watch=("y",), delay=lambda values: np.full(1, 0.1))


def test_letter_loop_has_the_ntf_for_its_fixed_delay():
    alpha = delay.LETTER_D0 / delay.LETTER_PERIOD
    augmented = mapping.Augmented(delay.letter_loop(), 0.0, 1.0)
    wanted = architectures.target(*delay.NTF, 20)
    assert mapping.response(augmented, alpha, alpha + 1, 20, "y") == pytest.approx(wanted * delay.SCALE, abs=1e-9)


def test_averaged_snr_of_one_record_is_its_own():
    loop = delay.letter_loop()
    augmented = mapping.Augmented(loop, 0.5, spectrum.tone_frequency())
    bits, _, _ = simulate.simulate(augmented, span.starts(augmented, 1, 2), 0.2, 1.2, span.SETTLE + spectrum.POINTS,
                                   "y", watch=("y",))
    settled = bits[:, span.SETTLE:]
    assert delay.averaged_snr(settled) == pytest.approx(spectrum.sqnr(settled)[0], abs=1e-9)
    # a record and the same record at three times the size: the powers add, the ratio stays
    assert delay.averaged_snr(np.vstack([settled, 3 * settled])) == pytest.approx(spectrum.sqnr(settled)[0], abs=1e-6)
    with pytest.raises(ValueError, match="decisions"):
        delay.averaged_snr(settled[:, :100])


@pytest.mark.parametrize("snrs, rising", [
    ((77.4, 55.7, 45.0), 0),
    ((77.4, 77.39, 45.0), 0),
    ((77.4, 77.4, 45.0), 1),
    ((77.4, 77.41, 45.0), 1),
    ((45.0, 55.7, 77.4), 2),
])
def test_falling_trend_just_past_and_in_both_orders(snrs, rising):
    assert len(delay.rises(snrs)) == rising


def test_choice_of_the_amplitude_in_both_orders():
    assert delay.choose({-6.0: 70.0, -5.0: 71.0, -4.0: 69.0}) == -5.0
    assert delay.choose({-4.0: 69.0, -5.0: 71.0, -6.0: 70.0}) == -5.0
    # on a tie the lower amplitude
    assert delay.choose({-4.0: 77.9, -6.0: 76.9}) == -6.0
    assert delay.choose({-6.0: 76.9, -4.0: 77.9}) == -6.0
    with pytest.raises(ValueError):
        delay.choose({})


def test_retiming_share_against_the_dt_model(design):
    # the DT model is exact for edges without jitter, so it samples the same comparator inputs
    model = delay.Model(200e-12, 20e-12, 2.0)
    found = delay.retiming(design, model, records=4)
    loop = loopfile.loop_of(design)
    augmented = span.augmented_at(loop, 1.0, gbw=design["amplifiers"]["gbw_hz"],
                                  phase_margin=design["amplifiers"]["design_phase_margin_deg"])
    _, sampled = mapping.dt_model(augmented, loop["alpha"], loop["beta"], span.starts(augmented, 4, delay.SEED),
                                  span.SETTLE + spectrum.POINTS)
    inputs = np.abs(sampled[:, span.SETTLE:]) * delay.RETIMING_SUPPLY
    assert found.level == pytest.approx(model.level(125e-9 - 1e-9))
    assert found.share == pytest.approx(np.mean(inputs < found.level), abs=1e-9)
    assert 0 < found.share < 1


def fake_cases(snr=(69.0, 30.0, 19.0)):
    return delay.Cases(-5.0, {-5.0: 70.0, -6.0: 69.0}, snr)


def test_report_round_trip_and_a_stale_figure(design, tmp_path):
    found = [delay.Retiming(delay.Model(2e-10, 2e-13, 2.0), 124e-9, 1.27e-3, 0.01, 4096)]
    path = tmp_path / "delay.md"
    path.write_text(delay_report.write(design, fake_cases(), found, 1e-9))
    figures = delay_report.read(path)
    assert figures == (-5.0, (69.0, 30.0, 19.0))
    assert delay_report.stale(fake_cases(), figures) == []
    assert delay_report.stale(fake_cases((69.04, 30.0, 19.0)), figures) == []
    assert len(delay_report.stale(fake_cases((69.06, 30.0, 19.0)), figures)) == 1
    assert "amplitude" in delay_report.stale(delay.Cases(-4.5, {}, (69.0, 30.0, 19.0)), figures)[0]


def test_garbled_or_missing_report_fails(tmp_path):
    path = tmp_path / "delay.md"
    path.write_text("# Comparator delay study\n\n| 0 | 69.44 | 77.4 | -7.96 |\n")
    with pytest.raises(ValueError, match="lacks"):
        delay_report.read(path)
    with pytest.raises(ValueError, match="cannot read"):
        delay_report.read(tmp_path / "absent.md")


def test_committed_report_names_its_command_and_seeds():
    text = open(REPORT).read()
    assert delay_report.COMMAND in text
    assert f"seed {delay.SEED}" in text and f"seed {delay.CHOICE_SEED}" in text
    amplitude, snrs = delay_report.read(REPORT)
    assert amplitude in delay.AMPLITUDES
    assert delay.rises(snrs) == [] or delay.PENDING_TREND in open("signoff/pending").read()


def test_command_fails_on_a_missing_table_and_writes_nothing(tmp_path, capsys):
    from hyaline_loop import cli
    report = tmp_path / "delay.md"
    assert cli.main(["delay", "--table", str(tmp_path / "absent.csv"), "--report", str(report)]) == 1
    assert "cannot read the delay table" in capsys.readouterr().err
    assert cli.main(["delay", "--against", str(tmp_path / "absent.md"), "--report", str(report)]) == 1
    assert "cannot read the delay report" in capsys.readouterr().err
    assert not report.exists()
