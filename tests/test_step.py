import pytest

from hyaline_loop.benches import step
from hyaline_loop.files import BuildError

# follower 5 and 4 V/us, first integrator 4.5 and 3 V/us, second integrator 10 and 8 V/us
STEPS = {("follower", "rise"): (1.3, 2.3, 2.4e-7, 3.6e-7), ("follower", "fall"): (2.3, 1.3, 9.4e-7, 1.09e-6),
         ("int1", "rise"): (1.3, 2.2, 2.4e-7, 3.6e-7), ("int1", "fall"): (2.2, 1.3, 9.4e-7, 1.12e-6)}
SLOPES = {"rise": 1e7, "fall": -8e6}
GROUNDS = {("edge", "rise"): (0.034, -0.067), ("edge", "fall"): (0.066, -0.035),
           ("ramp", "rise"): (-0.028, -0.0284), ("ramp", "fall"): (0.0282, 0.028)}


def log_text(steps=None, slopes=None, grounds=None):
    lines = ["low                 =  1.300000e+00 at=  1.900000e-07"]
    lines += [f"step_point {use} {sense} " + " ".join(f"{value:.6g}" for value in values)
              for (use, sense), values in {**STEPS, **(steps or {})}.items()]
    lines += [f"slope_point int2 {sense} {value:.6g}" for sense, value in {**SLOPES, **(slopes or {})}.items()]
    lines += [f"ground_point {case} {sense} {high:.6g} {low:.6g}"
              for (case, sense), (high, low) in {**GROUNDS, **(grounds or {})}.items()]
    return "\n".join(lines) + "\n"


def test_figures_by_hand():
    found = step.figures(log_text())
    assert found["follower_slew_rise_v_per_us"] == pytest.approx(5.0)
    assert found["follower_slew_fall_v_per_us"] == pytest.approx(4.0)
    assert found["int1_slew_rise_v_per_us"] == pytest.approx(4.5)
    assert found["int1_slew_fall_v_per_us"] == pytest.approx(3.0)
    assert found["int2_slope_rise_v_per_us"] == pytest.approx(10.0)
    assert found["int2_slope_fall_v_per_us"] == pytest.approx(8.0)
    assert found["vg1_edge_mv"] == pytest.approx(67.0)
    assert found["vg1_ramp_mv"] == pytest.approx(28.4)
    assert found["vg1_edge_term_mv"] == pytest.approx(38.6)


def test_rise_and_fall_are_not_exchanged():
    steps = {("follower", "rise"): (1.3, 2.3, 2.4e-7, 3.2e-7), ("follower", "fall"): (2.3, 1.3, 9.4e-7, 1.24e-6)}
    found = step.figures(log_text(steps, {"rise": 3e6, "fall": -9e6}))
    assert found["follower_slew_rise_v_per_us"] == pytest.approx(7.5)
    assert found["follower_slew_fall_v_per_us"] == pytest.approx(2.0)
    assert found["int2_slope_rise_v_per_us"] == pytest.approx(3.0)
    assert found["int2_slope_fall_v_per_us"] == pytest.approx(9.0)


@pytest.mark.parametrize("grounds, edge, ramp", [
    ({("edge", "rise"): (0.02, -0.09)}, 90.0, 28.4),
    ({("edge", "fall"): (0.09, -0.02)}, 90.0, 28.4),
    ({("edge", "rise"): (0.08, -0.01), ("edge", "fall"): (0.07, -0.01)}, 80.0, 28.4),
    ({("edge", "rise"): (0.01, -0.07), ("edge", "fall"): (0.01, -0.08)}, 80.0, 28.4),
    ({("ramp", "rise"): (-0.03, -0.031)}, 67.0, 31.0),
    ({("ramp", "fall"): (0.031, 0.03)}, 67.0, 31.0),
])
def test_virtual_ground_is_the_farthest_reading_in_any_order(grounds, edge, ramp):
    found = step.figures(log_text(grounds=grounds))
    assert found["vg1_edge_mv"] == pytest.approx(edge)
    assert found["vg1_ramp_mv"] == pytest.approx(ramp)
    assert found["vg1_edge_term_mv"] == pytest.approx(edge - ramp)


@pytest.mark.parametrize("values, message", [
    ((1.3, 1.799, 2.4e-7, 3.6e-7), "moved by \\+0.499 V on the rise"),
    ((1.3, 0.8, 2.4e-7, 3.6e-7), "moved by -0.5 V on the rise"),
    ((1.3, 2.3, 3.6e-7, 3.6e-7), "not after the 20% crossing"),
    ((1.3, 2.3, 3.6e-7, 2.4e-7), "not after the 20% crossing"),
])
def test_a_rising_step_just_past_its_limits_fails(values, message):
    with pytest.raises(BuildError, match=message):
        step.figures(log_text({("follower", "rise"): values}))


def test_a_rising_step_just_inside_its_limits_passes():
    found = step.figures(log_text({("follower", "rise"): (1.3, 1.8, 2.4e-7, 2.40001e-7)}))
    assert found["follower_slew_rise_v_per_us"] == pytest.approx(0.3 / 1e-12 / 1e6)


@pytest.mark.parametrize("values, passes", [((2.2, 1.7, 9.4e-7, 1.0e-6), True), ((2.2, 1.701, 9.4e-7, 1.0e-6), False),
                                            ((2.2, 2.7, 9.4e-7, 1.0e-6), False)])
def test_a_falling_step_turns_at_half_a_volt(values, passes):
    text = log_text({("int1", "fall"): values})
    if passes:
        assert step.figures(text)["int1_slew_fall_v_per_us"] == pytest.approx(0.3 / 6e-8 / 1e6)
    else:
        with pytest.raises(BuildError, match="on the fall"):
            step.figures(text)


@pytest.mark.parametrize("slopes, passes", [({"rise": 1.0}, True), ({"rise": 0.0}, False), ({"rise": -1.0}, False),
                                            ({"fall": -1.0}, True), ({"fall": 0.0}, False), ({"fall": 1.0}, False)])
def test_a_peak_slope_against_the_sense_of_its_step_fails(slopes, passes):
    text = log_text(slopes=slopes)
    if passes:
        step.figures(text)
    else:
        with pytest.raises(BuildError, match="never moved in the sense"):
            step.figures(text)


def test_a_largest_ground_reading_under_the_least_fails_and_equal_ones_pass():
    assert step.figures(log_text(grounds={("ramp", "rise"): (-0.028, -0.028)}))["vg1_ramp_mv"] == pytest.approx(28.2)
    with pytest.raises(BuildError, match="under the least"):
        step.figures(log_text(grounds={("ramp", "rise"): (-0.0281, -0.028)}))


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "lacks step_point follower rise"),
    (lambda text: text.replace("slope_point int2 fall -8e+06\n", ""), "lacks slope_point int2 fall"),
    (lambda text: text.replace("ground_point ramp fall", "ground_point ramp rise"), "two lines"),
    (lambda text: text.replace("step_point int1 rise 1.3", "step_point int1 rise x1.3"), "can't read"),
    (lambda text: text.replace("step_point int1 rise 1.3", "step_point int1 rise nan"), "can't read"),
    (lambda text: text.replace("slope_point int2 rise 1e+07", "slope_point int2 rise"), "can't read"),
    (lambda text: text.replace("ground_point edge rise", "ground_point edges rise"), "can't read"),
    (lambda text: text.replace("step_point follower fall", "step_point follower down"), "can't read"),
    (lambda text: text.replace("ground_point edge fall 0.066 -0.035", "ground_point edge fall 0.066 -0.035 0"),
     "can't read"),
])
def test_missing_or_garbled_log_fails(change, message):
    with pytest.raises(BuildError, match=message):
        step.figures(change(log_text()))


def test_post_prints_every_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text())
    assert step.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"follower_slew_rise_v_per_us", "follower_slew_fall_v_per_us", "int1_slew_rise_v_per_us",
                            "int1_slew_fall_v_per_us", "int2_slope_rise_v_per_us", "int2_slope_fall_v_per_us",
                            "vg1_edge_mv", "vg1_ramp_mv", "vg1_edge_term_mv"}
    assert float(printed["vg1_edge_mv"]) == pytest.approx(67.0)


def test_post_fails_without_its_log_or_folder(tmp_path, capsys):
    assert step.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "no such log" in capsys.readouterr().err
    assert step.main({}) == 1
    assert "SIGNOFF_DIR must be set" in capsys.readouterr().err
    (tmp_path / "run.log").write_text(log_text().replace("ground_point", "ground"))
    assert step.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "lacks ground_point edge rise" in captured.err
