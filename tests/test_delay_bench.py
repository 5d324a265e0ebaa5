import math

import numpy as np
import pytest

from hyaline_loop.benches import delay
from hyaline_loop.files import BuildError
from hyaline_loop.loop import hysteresis
from hyaline_loop.loop import delay as model

# a logarithmic latch: 0.5 ns plus 50 ps an e-fold of overdrive below 100 mV
TAU = 50e-12


def log_text(slow=None, trips=None, kicks=(18.8, 18.8)):
    lines = []
    for shift in delay.SHIFTS:
        after_high, after_low = (trips or {}).get(shift, (-5e-6, -4e-6))
        lines.append(f"trip_point {shift:g} {after_high:g} {after_low:g}")
        for overdrive in delay.OVERDRIVES:
            for sign in (1, -1):
                value = 0.5e-9 + TAU * math.log(0.1 / overdrive) + (0.1e-9 if sign > 0 else 0.0)
                value += (slow or {}).get((shift, sign, overdrive), 0.0)
                lines.append(f"delay_point {shift:g} {sign} {overdrive:g} {value:.6g} 1.02e-09")
    lines += [f"kickback_point 1 {kicks[0]} {kicks[1]}", f"kickback_point -1 {kicks[1]} {kicks[0]}"]
    return "\n".join(lines) + "\n"


def test_figures_of_a_logarithmic_latch():
    found, (inputs, means) = delay.figures(log_text())
    assert found["delay_10uv_ns"] == pytest.approx(0.6 + 0.05 * math.log(1e4), rel=1e-4)
    assert found["delay_1mv_ns"] == pytest.approx(0.6 + 0.05 * math.log(100), rel=1e-4)
    assert found["retime_ns"] == pytest.approx(1.02)
    assert found["hysteresis_mv"] == pytest.approx(1e-3)
    assert found["fit_misfit_pct"] < 100 * delay.FIT_TOLERANCE
    assert len(inputs) == 13 and np.all(np.diff(means) < 0)


@pytest.mark.parametrize("first, second", [((-1.0, 1), (1.0, -1)), ((1.0, -1), (-1.0, 1))])
def test_worst_delay_is_the_largest_in_either_order(first, second):
    slow = {(*first, 1e-5): 0.4e-9, (*second, 1e-5): 0.2e-9}
    found, _ = delay.figures(log_text(slow))
    base = 0.5 + 0.05 * math.log(1e4) + (0.1 if first[1] > 0 else 0.0)
    assert found["delay_10uv_ns"] == pytest.approx(base + 0.4, rel=1e-4)


@pytest.mark.parametrize("trips, expected", [
    ({-1.0: (-3e-3, -1e-3), 1.0: (0.0, 1e-4)}, 2.0),
    ({-1.0: (0.0, 1e-4), 1.0: (-3e-3, -1e-3)}, 2.0),
    ({0.0: (1e-3, -0.5e-3)}, 1.5),
])
def test_hysteresis_is_the_largest_difference_of_either_sign(trips, expected):
    found, _ = delay.figures(log_text(trips=trips))
    assert found["hysteresis_mv"] == pytest.approx(expected)


def test_a_table_just_past_the_fit_tolerance_fails_and_one_within_passes():
    inputs = np.array(delay.OVERDRIVES)
    fitted = model.fit(inputs, 0.5e-9 + TAU * np.log(0.1 / inputs), delay.FIT_TOLERANCE)
    base = fitted.seconds(inputs)
    bumped = base.copy()
    bumped[6] *= 1.06
    with pytest.raises(ValueError, match="off the best fit"):
        model.fit(inputs, bumped, delay.FIT_TOLERANCE)
    bumped[6] = base[6] * 1.03
    model.fit(inputs, bumped, delay.FIT_TOLERANCE)
    # the study's own fit keeps its 1%
    with pytest.raises(ValueError, match="off the best fit"):
        model.fit(inputs, bumped)


@pytest.mark.parametrize("text, message", [
    ("", "lacks"),
    (log_text().replace("trip_point 1 ", "trip_point 1 x"), "can't read"),
    (log_text().replace("delay_point 0 1 1e-05", "delay_point 0 1 1e-05 nan"), "can't read"),
    ("\n".join(line for line in log_text().splitlines() if not line.startswith("delay_point 0 -1 0.1 ")), "lacks"),
    (log_text().replace("delay_point -1 1 1e-05 ", "delay_point -1 1 1e-05 -"), "not positive"),
    (log_text().replace("kickback_point 1", "kickback_point 3 1"), "can't read"),
])
def test_missing_or_garbled_log_fails(text, message):
    with pytest.raises(BuildError, match=message):
        delay.figures(text)


def test_post_writes_figures_and_the_table(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text())
    assert delay.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {"delay_1mv_ns", "delay_10uv_ns", "retime_ns", "hysteresis_mv", "d0_ns", "d1", "x1",
            "kickback_inp_fc", "kickback_inm_fc"} <= set(printed)
    inputs, delays = model.read_table(tmp_path / delay.TABLE)
    assert len(inputs) == 13 and np.all(delays > 0)


def test_post_fails_without_its_log(tmp_path, capsys):
    assert delay.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "no such log" in capsys.readouterr().err
    assert delay.main({}) == 1


def test_hysteresis_crossing_just_past_the_cost():
    levels = [0.0, 1e-3, 2e-3]
    assert hysteresis.crossing(levels, [0.0, 0.49, 0.51]) == pytest.approx(1.5e-3)
    assert hysteresis.crossing(levels, [0.0, 0.5, 0.7]) == pytest.approx(1e-3)
    with pytest.raises(ValueError, match="costs"):
        hysteresis.crossing(levels, [0.0, 0.2, 0.49])
    with pytest.raises(ValueError, match="two or more"):
        hysteresis.crossing([0.0], [0.0])


def test_simulator_hysteresis_keeps_the_previous_decision():
    from hyaline_loop.loop import loopfile, simulate, span, spectrum
    design = loopfile.read("sizes/ctdsm.loop.toml")
    loop = loopfile.loop_of(design)
    augmented = span.augmented_at(loop, 1.0)
    start = span.starts(augmented, 2, 1)
    periods = span.SETTLE + spectrum.POINTS
    plain, _, _ = simulate.simulate(augmented, start, loop["alpha"], loop["beta"], periods)
    none, _, _ = simulate.simulate(augmented, start, loop["alpha"], loop["beta"], periods, hysteresis=0.0)
    wide, _, _ = simulate.simulate(augmented, start, loop["alpha"], loop["beta"], periods, hysteresis=0.05)
    assert np.array_equal(plain, none)
    # a wide hysteresis repeats decisions more often
    assert np.mean(wide[:, 1:] == wide[:, :-1]) > np.mean(plain[:, 1:] == plain[:, :-1])


def undecided_text(shift):
    lines = [line for line in log_text().splitlines()
             if not line.startswith((f"trip_point {shift:g} ", f"delay_point {shift:g} "))]
    return "\n".join(lines + [f"undecided_point {shift:g} 0.0499999 0.0499999"]) + "\n"


def test_a_common_mode_without_a_decision_reads_as_the_half_period():
    found, _ = delay.figures(undecided_text(-1.0))
    assert found["undecided_common_modes"] == 1
    assert found["delay_10uv_ns"] == delay.UNDECIDED_NS and found["delay_1mv_ns"] == delay.UNDECIDED_NS
    assert found["delay_10uv_centre_ns"] == pytest.approx(0.6 + 0.05 * math.log(1e4), rel=1e-4)


def test_no_decision_at_the_centre_fails():
    with pytest.raises(BuildError, match="vdd/2"):
        delay.figures(undecided_text(0.0))


def test_design_file_takes_the_comparator_record(tmp_path):
    from hyaline_loop.blocks import design
    limits = "signoff/ctdsm.limits.toml"
    written = design.build("sizes/ota.toml", "sizes/ota.record.toml", "sizes/ctdsm.loop.toml", limits,
                           tmp_path / "design.spice", "sizes/comparator.record.toml")
    values = design.read(written)
    fitted = design.comparator_model("sizes/comparator.record.toml")
    assert values["comparator_d1_s"] == pytest.approx(fitted.d1, rel=1e-5)
    assert values["comparator_x1"] == pytest.approx(fitted.x1, rel=1e-5)
    for text in ("[delay]\nd0_s = 0\nd1_s = 1e-9\n", "[delay]\nd0_s = 0\nd1_s = -1e-9\nx1 = 0.07\n", "d1_s = 1e-9\n"):
        record = tmp_path / "record.toml"
        record.write_text(text)
        with pytest.raises(BuildError, match="delay model"):
            design.build("sizes/ota.toml", "sizes/ota.record.toml", "sizes/ctdsm.loop.toml", limits,
                         tmp_path / "bad.spice", record)
        assert not (tmp_path / "bad.spice").exists()
    with pytest.raises(BuildError, match="no such comparator record"):
        design.comparator_model(tmp_path / "none.toml")
