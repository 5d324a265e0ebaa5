import pytest

from hyaline_loop.files import BuildError
from hyaline_loop.optimise import against

MARGINS = {"pm_int1_deg": 70.0, "pm_int2_deg": 65.0, "pm_follower_deg": 68.0}


def row(corner="tt", vdd=2.7, **shifts):
    """A point whose prediction is the simulated margins moved by shifts, in degrees."""
    simulated = dict(MARGINS)
    predicted = {key: value + shifts.get(key, 0.0) for key, value in MARGINS.items()}
    return corner, vdd, 3e-6, predicted, simulated


@pytest.mark.parametrize("shift, agreed", [(3.0 - 1e-6, True), (3.0 + 1e-6, False), (-3.0 - 1e-6, False)])
def test_a_round_converges_just_inside_three_degrees_and_not_past_them(shift, agreed):
    worst, met = against.agreement([row(), row("ss_cold", 3.6, pm_int2_deg=shift)])
    assert met is agreed
    assert worst == ("ss_cold", 3.6, "int2", pytest.approx(shift))


@pytest.mark.parametrize("order", [1, -1])
def test_the_furthest_point_is_found_in_both_orders(order):
    rows = [row("tt", 2.7, pm_int1_deg=2.0), row("ff_hot", 3.6, pm_follower_deg=-2.5)][::order]
    worst, met = against.agreement(rows)
    assert worst[:3] == ("ff_hot", 3.6, "follower") and met


def test_a_point_without_a_use_fails():
    corner, vdd, bias, hand, sim = row()
    del sim["pm_int2_deg"]
    with pytest.raises(BuildError, match="no pm_int2_deg at tt"):
        against.agreement([(corner, vdd, bias, hand, sim)])


def test_no_points_fail():
    with pytest.raises(BuildError, match="no points"):
        against.agreement([])


def test_a_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(BuildError, match="no output of signoff sim"):
        against.read_logs([tmp_path / "absent.log"])
    garbled = tmp_path / "garbled.log"
    garbled.write_text("loop tt vdd=2.7 pm_deg=\nswing: nothing here\n")
    with pytest.raises(BuildError, match="no bench lines"):
        against.read_logs([garbled])


def test_a_log_line_gives_its_figures_by_corner_and_supply(tmp_path):
    log = tmp_path / "tt.log"
    log.write_text("loop tt vdd=2.7 ibias_ota=3.1e-06: pm_int1_deg=70.5 ugf_hz=8.1e6\n"
                   "loop tt mismatch sample 3 vdd=2.7: pm_int1_deg=10\n")
    found = against.read_logs([log])
    assert found == {("tt", 2.7): {"ibias_ota": 3.1e-06, "pm_int1_deg": 70.5, "ugf_hz": 8.1e6}}


def test_the_prediction_takes_the_bias_current_that_the_loop_bench_printed(tmp_path):
    import tomllib
    from hyaline_loop.optimise import limits
    with open("sizes/ota.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    loop = limits.read_loop("sizes/ctdsm.loop.toml")
    lines = []
    for corner in CORNERS:
        for vdd in limits.SUPPLIES:
            printed = " ibias1_ua=3.0" if corner == "tt" else ""
            lines.append(f"loop {corner} vdd={vdd:g} ibias_ota=3.3e-06: ugf_hz=8e6{printed}\n"
                         f"swing {corner} vdd={vdd:g}: gain_low_db=90, idac_ua=8\n")
    log = tmp_path / "all.log"
    log.write_text("".join(lines))
    rows = against.compare(sizes, loop, against.read_logs([log]), {}, 3.5e-6)
    biases = {(corner, vdd): bias for corner, vdd, bias, _, _ in rows}
    assert biases[("tt", 2.7)] == pytest.approx(3.0e-6)
    assert biases[("ss_cold", 3.6)] == pytest.approx(3.3e-6)


def iq_log(tmp_path, name, corner, sigma, nominal=8.0):
    path = tmp_path / name
    path.write_text(f"iq {corner} iq_tolerance=0.3 vdd=2.7 mismatch: iq_ua=6.5..9.5(sigma {sigma}), "
                    f"iq_tolerance=0.3, iq_nominal_ua={nominal}, iq_within=1\n"
                    f"row iq_mc, met: 1 (at least 0.95) at {corner} iq_tolerance=0.3 vdd=2.7, mean of 40 samples\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_the_spread_is_the_largest_sigma_over_the_nominal_of_the_runs(tmp_path, order):
    logs = [iq_log(tmp_path, "a.log", "ss_cold", 0.72), iq_log(tmp_path, "b.log", "ss_cold", 0.80)][::order]
    assert against.read_spread(logs) == ("ss_cold", pytest.approx(0.1))


def test_spread_runs_of_two_corners_or_none_fail(tmp_path):
    with pytest.raises(BuildError, match="of 2 corners"):
        against.read_spread([iq_log(tmp_path, "a.log", "ss_cold", 0.7), iq_log(tmp_path, "b.log", "tt", 0.7)])
    garbled = tmp_path / "garbled.log"
    garbled.write_text("iq ss_cold vdd=2.7 mismatch: iq_ua=(sigma)\n")
    with pytest.raises(BuildError, match="of 0 corners"):
        against.read_spread([garbled])
    with pytest.raises(BuildError, match="no output"):
        against.read_spread([tmp_path / "absent.log"])


def test_the_spread_line_of_signoff_sim_is_read():
    # a line of signoff sim iq --samples 40 --seed 8 on the extracted ota of run 5 at ss_cold and 2.7 V
    corner, spread = against.read_spread(["tests/fixtures/calibration/run5/iq_ss_cold_seed8.out"])
    assert corner == "ss_cold" and spread == pytest.approx(0.792 / 7.9685)


STEP_LINE = ("step tt ibias_ota=5.70174e-06 vdd=3.6: low=1.3..1.3, high=2.2222..2.3, up_peak=8.0262e+06, "
             "vg1_edge_mv=48.116, vg1_ramp_mv=37.13, vg1_edge_term_mv=10.986\n")


def test_a_step_line_gives_its_virtual_ground_readings_and_leaves_the_ranges(tmp_path):
    log = tmp_path / "step.log"
    log.write_text(STEP_LINE)
    assert against.read_logs([log]) == {("tt", 3.6): {"ibias_ota": 5.70174e-06, "vg1_edge_mv": 48.116,
                                                      "vg1_ramp_mv": 37.13}}


def test_a_step_line_without_its_ramp_reading_fails(tmp_path):
    log = tmp_path / "step.log"
    log.write_text(STEP_LINE.replace("vg1_ramp_mv=37.13, ", ""))
    with pytest.raises(BuildError, match="without a single vg1_ramp_mv"):
        against.read_logs([log])


@pytest.mark.parametrize("edge, ramp, expected", [
    # the spike shows: the reading is the spike less the ramp before it, a third of the ramp after
    (48.0, 36.0, (48.0 + 12.0) / 10.0),
    # the ramp is the larger, so the spike is hidden and the scale is the largest that the reading allows
    (30.0, 30.3, (30.3 + 10.1) / 10.0)])
def test_the_edge_scale_takes_the_larger_reading_in_both_orders(edge, ramp, expected):
    assert against.edge_scale(edge, ramp, 10.0) == pytest.approx(expected)


@pytest.mark.parametrize("values", [(0.0, 30.0, 10.0), (40.0, -1.0, 10.0), (40.0, 30.0, 0.0)])
def test_an_edge_reading_that_is_not_positive_fails(values):
    with pytest.raises(BuildError, match="not all positive"):
        against.edge_scale(*values)


def test_step_readings_at_some_points_but_not_all_fail():
    hand = {"ugf_hz": 8e6, "spike_mv": 10.0, **MARGINS}
    simulated = {"ugf_hz": 8e6, **MARGINS}
    rows = [("tt", 2.7, 3e-6, hand, {**simulated, "vg1_edge_mv": 40.0, "vg1_ramp_mv": 30.0}),
            ("tt", 3.6, 3e-6, hand, simulated)]
    with pytest.raises(BuildError, match="1 of the 2 points"):
        against.calibration_text(rows, "test")
    rows[1] = ("tt", 3.6, 3e-6, hand, {**simulated, "vg1_edge_mv": 50.0, "vg1_ramp_mv": 30.0})
    assert "[edge]\ntt = 5.5\n" in against.calibration_text(rows, "test")


# the hand equations with a design's own wiring and no calibration against its extracted cell, on three designs
# whose output pmos is 39.8, 450 and 299 um wide: run 5 (sized for the loop before) and calibration rounds 1 and 2
DESIGNS = ("run5", "round1", "round2")
CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
HAND_AGREEMENT_DEG = 4.0


@pytest.mark.parametrize("name", DESIGNS)
def test_the_hand_phase_margins_lie_within_four_degrees_of_three_extracted_cells(name):
    import tomllib
    from hyaline_loop.gmid import wiring
    from hyaline_loop.optimise import limits
    folder = f"tests/fixtures/calibration/{name}"
    with open(f"{folder}/ota.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    rows = against.compare(sizes, limits.read_loop("sizes/ctdsm.loop.toml"),
                           against.read_logs([f"{folder}/{corner}.out" for corner in CORNERS]), {},
                           sizes["bias"]["ibias_ua"] * 1e-6, wiring=wiring.read(f"{folder}/ota.wiring.toml"))
    worst, met = against.agreement(rows, HAND_AGREEMENT_DEG)
    assert met, worst
