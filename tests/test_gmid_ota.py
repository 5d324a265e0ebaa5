import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hyaline_loop.blocks import design, record
from hyaline_loop.files import BuildError
from hyaline_loop.gmid import lookup, ota

SIZES = "tests/cases/ota.hand.toml"
FIXTURE = "tests/fixtures/ota_signoff.toml"
UT = ota.thermal_voltage(27)
LAMBDA = 0.05
VDD = 3.3
# threshold, mu Cox and slope factor of the synthetic devices
NFET = (0.8, 60e-6, 1.4)
PFET = (1.0, 20e-6, 1.4)
MILLER = 2e-15 * 20.15 ** 2


def synthetic(threshold, mobility, slope):
    """Square law with EKV's weak-inversion tail, ID = 2 n mu Cox W/L UT^2 (ln^2(1 + e^(vf/2)) - ln^2(1 + e^(vr/2))),
    the threshold rising by (n - 1) VSB and gds = LAMBDA ID / L over the reverse term."""
    grids = {"L": np.array([0.5, 1.0, 2.0, 4.0, 6.0, 8.0]), "VGS": np.round(np.arange(0, 3.6001, 0.01), 6),
             "VDS": np.array([0.1, 0.2, 0.4, 0.6, 0.9, 1.35, 1.8, 2.7, 3.6]), "VSB": np.arange(0, 1.51, 0.25)}
    length, vgs, vds, vsb = np.meshgrid(*grids.values(), indexing="ij")
    width = 5.0
    spec = 2 * slope * mobility * width / length * UT ** 2
    forward = (vgs - threshold - (slope - 1) * vsb) / (slope * UT)
    reverse = forward - vds / UT
    u_f, u_r = np.logaddexp(0, forward / 2), np.logaddexp(0, reverse / 2)
    s_f, s_r = -np.expm1(-u_f), -np.expm1(-u_r)
    current = spec * (u_f ** 2 - u_r ** 2)
    gm = spec * (u_f * s_f - u_r * s_r) / (slope * UT)
    flat = np.zeros_like(vgs)
    return {**grids, "W": width, "ID": current, "GM": gm, "GDS": spec * u_r * s_r / UT + LAMBDA * current / length,
            "GMB": (slope - 1) * gm, "CGG": 3e-15 * width * length + flat, "CGD": 0.3e-15 * width + flat,
            "CDD": 1e-15 * width + flat, "VT": threshold + (slope - 1) * vsb, "VDSAT": 2 * UT * u_f + 4 * UT}


def hand(current, width, length, device):
    """gm, gds and gmb of a synthetic device in saturation."""
    _, mobility, slope = device
    u = math.sqrt(current / (2 * slope * mobility * width / length * UT ** 2))
    gm = current * -math.expm1(-u) / (slope * UT * u)
    return gm, LAMBDA * current / length, (slope - 1) * gm


@pytest.fixture(scope="module")
def tables():
    return lookup.Table(synthetic(*NFET), "synthetic nfet"), lookup.Table(synthetic(*PFET), "synthetic pfet")


@pytest.fixture
def sizes():
    with open(SIZES, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture
def conditions(tables):
    return ota.Conditions(*tables, vdd=VDD, temp=27)


def follower(load_f=2e-12):
    return ota.Use("follower", load_ohm=1e6, load_f=load_f)


def integrator():
    return ota.Use("int1", load_ohm=100e3, load_f=1e-12, input_ohm=100e3, feedback_f=13e-12)


def figures(sizes, conditions, **changes):
    for device, width in changes.items():
        sizes[device]["w"] = width
    return ota.evaluate(sizes, conditions, (integrator(), follower()), ota.Rail(100e3, 8e-6))


# hand figures on the synthetic table

def test_gbw_is_the_pairs_gm_over_both_miller_capacitors(sizes, conditions):
    gm = hand(2e-6, 8, 1, NFET)[0] + hand(2e-6, 16, 1, PFET)[0]
    found = figures(sizes, conditions)
    assert found["gm_a_per_v"] == pytest.approx(gm, rel=0.01)
    assert found["gbw_hz"] == pytest.approx(gm / (2 * math.pi * 2 * MILLER), rel=0.01)
    assert found["uses"]["int1"]["crossover_hz"] == pytest.approx(found["gbw_hz"], rel=0.1)


def test_quiescent_current_follows_the_translinear_loops(sizes, conditions):
    # mno and mpo at the current densities of md3 and md1, mn9 and mp9 at those of md4 and md2
    assert figures(sizes, conditions)["iq_a"] == pytest.approx(15e-6, rel=0.01)
    assert figures(sizes, conditions, mno=60, mpo=120)["iq_a"] == pytest.approx(30e-6, rel=0.01)


def test_dc_gain_is_the_cascoded_stage_times_the_output_stage(sizes, conditions):
    # narrower cascode diodes lift mn5 and mp5 out of the triode edge, where gds would not be LAMBDA ID / L
    sizes["mc1"]["w"] = sizes["mc2"]["w"] = 0.5
    gm_n, gm_p = hand(2e-6, 8, 1, NFET)[0], hand(2e-6, 16, 1, PFET)[0]
    up7, dn7 = hand(3e-6, 12, 1, PFET), hand(3e-6, 6, 1, NFET)
    up = up7[1] * (hand(5e-6, 25, 4, PFET)[1] + hand(2e-6, 8, 1, NFET)[1]) / (up7[0] + up7[2])
    down = dn7[1] * (hand(5e-6, 6, 2, NFET)[1] + hand(2e-6, 16, 1, PFET)[1]) / (dn7[0] + dn7[2])
    n9, p9 = hand(1.5e-6, 6, 2, NFET), hand(1.5e-6, 12, 2, PFET)
    share = (n9[0] + n9[2]) / p9[0]
    mpo, mno = hand(15e-6, 60, 2, PFET), hand(15e-6, 30, 2, NFET)
    gain = (gm_n + gm_p) * (share * mpo[0] + mno[0]) / ((share * up + down) * (mpo[1] + mno[1] + 1 / 100e3))
    assert figures(sizes, conditions)["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.5)


def test_slew_rate_is_both_tails_over_both_miller_capacitors(sizes, conditions):
    found = figures(sizes, conditions)
    assert found["slew_rise_v_per_s"] == pytest.approx(8e-6 / (2 * MILLER), rel=0.01)
    assert found["slew_fall_v_per_s"] == pytest.approx(8e-6 / (2 * MILLER), rel=0.01)


def test_the_output_sinks_what_it_is_asked_to(sizes, conditions):
    parts = ota.devices(sizes, conditions)
    point = ota.operating_point(parts, VDD, 2e-6)
    for vout, sink in ((0.3, 20e-6), (VDD - 0.3, -20e-6)):
        gates = ota.class_ab(parts, VDD, vout, sink, point["control"], point["nab"], point["pab_drop"])
        assert gates.output_n - gates.output_p == pytest.approx(sink, rel=1e-3)
        assert max(gates.output_n, gates.output_p) > 15e-6 > min(gates.output_n, gates.output_p)


def test_a_quartered_output_nmos_costs_gain_near_vss_only(sizes, conditions):
    found = figures(sizes, conditions)
    quartered = figures(sizes, conditions, mno=7.5)
    assert found["gain_low_db"] - quartered["gain_low_db"] > 10
    assert abs(found["gain_high_db"] - quartered["gain_high_db"]) < 3
    assert quartered["iq_a"] < 0.6 * found["iq_a"]


def test_headroom_is_the_pmos_tail_above_its_saturation_voltage(sizes, conditions):
    threshold, mobility, slope = PFET
    u1 = math.sqrt(2e-6 / (2 * slope * mobility * 16 / 1 * UT ** 2))
    u3 = math.sqrt(4e-6 / (2 * slope * mobility * 20 / 4 * UT ** 2))
    source = VDD / 2 + threshold + 2 * slope * UT * math.log(math.expm1(u1))
    expected = VDD - source - (2 * UT * u3 + 4 * UT)
    assert figures(sizes, conditions)["headroom_p_v"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("fold, rise, fall", [(3e-6, 5e6, 3.75e6), (5e-6, 5e6, 5e6)])
def test_a_fold_below_the_nmos_tail_slows_only_the_fall(fold, rise, fall):
    found = ota.slew_rates(4e-6, 4e-6, fold, fold, 1.0, 0.8e-12, 0.8e-12)
    assert found == pytest.approx((rise, fall), rel=1e-9)


def test_noise_is_each_device_referred_through_both_pairs(sizes, conditions):
    density = 0.0
    for current, width, length, device in ((2e-6, 8, 1, NFET), (2e-6, 16, 1, PFET), (5e-6, 25, 4, PFET),
                                           (5e-6, 6, 2, NFET)):
        gm = hand(current, width, length, device)[0]
        peak = 1 / (device[2] * UT)
        charge = peak * current / gm - 1
        density += 2 * device[2] * (0.5 + 2 * charge / 3) / (1 + charge) * gm
    gm_in = hand(2e-6, 8, 1, NFET)[0] + hand(2e-6, 16, 1, PFET)[0]
    expected = math.sqrt(4 * ota.BOLTZMANN * 300.15 * density) / gm_in
    assert figures(sizes, conditions)["noise_v_per_rthz"] == pytest.approx(expected, rel=0.02)


def test_noise_factor_gives_shot_noise_in_weak_and_two_thirds_n_in_strong_inversion():
    peak, current = 25.0, 1e-6
    weak = 4 * ota.BOLTZMANN * 300.15 * ota.noise_factor(peak, peak, 27) * peak * current
    assert weak == pytest.approx(2 * ota.CHARGE * current, rel=1e-3)
    assert ota.noise_factor(peak / 1000, peak, 27) == pytest.approx(2 / 3 / (UT * peak), rel=2e-3)


def test_linear_range_is_the_tanh_edge_in_weak_and_half_the_overdrive_in_strong_inversion():
    peak = 25.0
    assert ota.linear_range(peak, peak) * peak == pytest.approx(2 * math.atanh(math.sqrt(0.1)), rel=5e-3)
    # square law: the pair's gm has lost 10% at 0.509 of the overdrive 2 n UT q
    assert ota.linear_range(peak / 50, peak) * peak == pytest.approx(0.509 * 2 * 49, rel=0.03)


def test_a_pair_further_into_strong_inversion_has_the_wider_range(sizes, conditions):
    found = figures(sizes, conditions)
    assert found["linear_n_v"] < figures(sizes, conditions, mn1=2)["linear_n_v"]
    assert found["linear_p_v"] < figures(sizes, conditions, mp1=4)["linear_p_v"]


def test_excursion_is_the_slope_over_two_pi_times_the_crossover(sizes, conditions):
    assert ota.excursion(2.09e6, 6.8e6) == pytest.approx(0.04892, rel=1e-3)
    found = ota.evaluate(sizes, conditions, (integrator(),), ota.Rail(100e3, 8e-6), slopes={"int1": 1e6})
    crossover = found["uses"]["int1"]["crossover_hz"]
    assert found["uses"]["int1"]["excursion_v"] == pytest.approx(1e6 / (2 * math.pi * crossover))
    # on these sizes the crossover lies 2% above gm over the Miller capacitors, enough to tell them apart
    assert found["uses"]["int1"]["excursion_v"] != pytest.approx(1e6 / (2 * math.pi * found["gbw_hz"]), rel=5e-3)


def test_the_spike_is_the_dac_step_over_the_output_pair(sizes, conditions):
    found = ota.evaluate(sizes, conditions, (integrator(),), ota.Rail(100e3, 8e-6))
    doubled = ota.evaluate(sizes, conditions, (integrator(),), ota.Rail(100e3, 16e-6))
    assert doubled["spike_v"] == pytest.approx(2 * found["spike_v"])
    parts = ota.devices(sizes, conditions)
    point = ota.operating_point(parts, conditions.vdd, ota.bias_current(sizes))
    output = ota.output_stage(parts, point, point["gates"])
    assert found["spike_v"] == pytest.approx(16e-6 / (output["mpo"].gm + output["mno"].gm))


def ideal_buffer(gate_f=0.3e-12):
    return ota.Amplifier(gm=70e-6, buffer=1.0, buffer_f=0.0, gate_g=1e-9, gate_f=gate_f, gm_out=300e-6, out_g=1e-6,
                         out_f=0.0, miller=1.6e-12, input_f=0.0)


def test_phase_margin_of_a_two_pole_follower():
    amplifier, use = ideal_buffer(), follower()
    gbw = 70e-6 / (2 * math.pi * 1.6e-12)
    pole = 300e-6 * 1.6e-12 / (2 * math.pi * 0.3e-12 * (2e-12 + 1.6e-12))
    assert ota.second_pole(amplifier, use) == pytest.approx(pole, rel=0.01)
    squared = pole ** 2 * (math.sqrt(1 + 4 * gbw ** 2 / pole ** 2) - 1) / 2
    frequency, margin = ota.crossover(amplifier, use, gbw)
    assert frequency == pytest.approx(math.sqrt(squared), rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(math.sqrt(squared) / pole)), abs=0.5)


def non_dominant(amplifier, use):
    # the cubic of the three nodes, for comparison with the quadratic that second_pole solves
    a = amplifier
    out = np.poly1d([a.out_f + use.load_f + a.miller, a.out_g + 1 / use.load_ohm])
    gate = np.poly1d([a.gate_f, a.gate_g])
    cubic = (np.poly1d([a.buffer_f + a.miller, a.buffer]) * gate * out - np.poly1d([a.miller ** 2, 0, 0]) * gate
             + np.poly1d([a.miller * a.gm_out * a.buffer, 0]))
    return sorted(abs(np.roots(cubic.coeffs)))[1:]


@pytest.mark.parametrize("buffer, buffer_f, gate_f, gm_out, gate_g, lower", [
    (1e-3, 0.05e-12, 2e-12, 50e-6, 8e-9, "gate"),
    (1e-6, 10e-12, 0.002e-12, 1e-3, 1e-6, "buffer"),
])
def test_second_pole_is_the_lower_of_the_two(buffer, buffer_f, gate_f, gm_out, gate_g, lower):
    amplifier = ota.Amplifier(gm=70e-6, buffer=buffer, buffer_f=buffer_f, gate_g=gate_g, gate_f=gate_f, gm_out=gm_out,
                              out_g=1e-6, out_f=0.05e-12, miller=1.6e-12, input_f=0.0)
    use = ota.Use("load", load_ohm=1e6, load_f=1e-12)
    poles = non_dominant(amplifier, use)
    assert poles[1] > 5 * poles[0]
    assert ota.second_pole(amplifier, use) == pytest.approx(poles[0] / (2 * math.pi), rel=0.02)
    gate_pole = gm_out * 1.6e-12 / (gate_f * (1.05e-12 + 1.6e-12))
    assert (abs(poles[0] / gate_pole - 1) < 0.1) == (lower == "gate")


@pytest.mark.parametrize("loads, least", [((1e-12, 2e-12), "follower"), ((2e-12, 1e-12), "int1")])
def test_the_least_margin_is_picked_either_way(sizes, conditions, loads, least):
    first = ota.Use("int1", load_ohm=1e6, load_f=loads[0])
    found = ota.evaluate(sizes, conditions, (first, follower(loads[1])), ota.Rail(100e3, 8e-6))
    margins = {name: entry["phase_margin_deg"] for name, entry in found["uses"].items()}
    assert found["least_use"] == least
    assert found["phase_margin_deg"] == min(margins.values()) < max(margins.values())


# limits of the checks

def test_a_size_must_be_positive(sizes, conditions):
    sizes["mn9"]["w"] = 0
    with pytest.raises(BuildError, match="mn9.w"):
        figures(sizes, conditions)
    assert ota.size({"mn9": {"w": 1e-9}}, "mn9", "w") == 1e-9


def test_a_missing_device_names_itself(sizes, conditions):
    del sizes["mpo"]
    with pytest.raises(BuildError, match="mpo.l"):
        figures(sizes, conditions)


def test_the_bias_current_must_be_positive(sizes, conditions):
    with pytest.raises(BuildError, match="not positive"):
        ota.evaluate(sizes, conditions, (follower(),), ota.Rail(100e3, 8e-6), ibias=0.0)
    with pytest.raises(BuildError, match="bias.ibias_ua"):
        ota.bias_current({"bias": {"ibias_ua": -2}})


def test_a_current_just_past_the_top_of_the_table_is_refused(tables):
    device = ota.Device("mno", tables[0], 2.0, 30.0)
    top = device.current(3.6, 1.35)
    assert device.gate(top * 0.999, 1.35) == pytest.approx(3.6, abs=0.01)
    with pytest.raises(ValueError, match="mno: no VGS"):
        device.gate(top * 1.001, 1.35)


@pytest.mark.parametrize("width, passes", [(9.5, False), (10.5, True)])
def test_a_fold_just_below_half_the_nmos_tail_is_refused(sizes, conditions, width, passes):
    # mp4 and mp5 at 10 um carry 2 uA, half the nmos tail
    sizes["mp4"]["w"] = sizes["mp5"]["w"] = width
    parts = ota.devices(sizes, conditions)
    if passes:
        assert ota.operating_point(parts, VDD, 2e-6)["control"] > 0
    else:
        with pytest.raises(ValueError, match="takes the whole fold current"):
            ota.operating_point(parts, VDD, 2e-6)


@pytest.mark.parametrize("width, passes", [(2.3, False), (2.5, True)])
def test_a_mirror_just_short_of_the_pmos_tail_is_refused(sizes, conditions, width, passes):
    # mn5 of 2.4 um mirrors exactly the 2 uA that mp1 takes from it
    sizes["mn5"]["w"] = width
    parts = ota.devices(sizes, conditions)
    if passes:
        assert ota.operating_point(parts, VDD, 2e-6)["ops"]["mn7"].current > 0
    else:
        with pytest.raises(ValueError, match="takes the whole mirror current"):
            ota.operating_point(parts, VDD, 2e-6)


def test_an_output_current_out_of_reach_is_refused(sizes, conditions):
    parts = ota.devices(sizes, conditions)
    point = ota.operating_point(parts, VDD, 2e-6)
    first = ota.first_stage(parts, point)
    assert ota.gain_away(parts, point, first, 0.3, 100e-6, 100e3) > 0
    with pytest.raises(ValueError, match="class-ab"):
        ota.gain_away(parts, point, first, 0.3, 100e-3, 100e3)


def test_an_operating_point_still_moving_after_the_last_pass_fails(sizes, conditions, monkeypatch):
    parts = ota.devices(sizes, conditions)
    monkeypatch.setattr(ota, "PASSES", 2)
    with pytest.raises(ValueError, match="after 2 passes"):
        ota.operating_point(parts, VDD, 2e-6)
    monkeypatch.setattr(ota, "PASSES", 12)
    assert ota.operating_point(parts, VDD, 2e-6)


@pytest.mark.parametrize("share, passes", [(0.0, False), (1e-3, True), (0.999, True), (1.0, False)])
def test_the_linear_share_lies_between_zero_and_one(share, passes):
    if passes:
        assert ota.linear_range(10.0, 25.0, share) > 0
    else:
        with pytest.raises(ValueError, match="between 0 and 1"):
            ota.linear_range(10.0, 25.0, share)


@pytest.mark.parametrize("below, passes", [(63, True), (65, False)])
def test_the_crossing_search_starts_above_the_crossing(below, passes):
    # one pole: the loop gain is gbw / f, so it is one at 64 times a gbw given 64 times low
    amplifier = ota.Amplifier(gm=70e-6, buffer=1.0, buffer_f=0.0, gate_g=1e-12, gate_f=1e-18, gm_out=1.0, out_g=1e-9,
                              out_f=0.0, miller=1.6e-12, input_f=0.0)
    use = ota.Use("follower", load_ohm=1e12, load_f=0.0)
    gbw = 70e-6 / (2 * math.pi * 1.6e-12)
    if passes:
        assert ota.crossover(amplifier, use, gbw / below)[0] == pytest.approx(gbw, rel=1e-3)
    else:
        with pytest.raises(ValueError, match="still above one"):
            ota.crossover(amplifier, use, gbw / below)


def test_a_loop_gain_below_one_has_no_crossing():
    amplifier = ota.Amplifier(gm=1e-9, buffer=1.0, buffer_f=0.0, gate_g=1e-6, gate_f=1e-15, gm_out=1e-6, out_g=1e-6,
                              out_f=0.0, miller=1.6e-12, input_f=0.0)
    with pytest.raises(ValueError, match="never reaches one"):
        ota.crossover(amplifier, follower(), 1e6)


def test_an_unknown_corner_is_refused():
    with pytest.raises(BuildError, match="nocorner"):
        ota.conditions("nocorner", 2.7)


def test_missing_or_garbled_tables_fail_clearly(tmp_path):
    with pytest.raises(ValueError, match="make tables"):
        ota.conditions("tt", 2.7, folder=tmp_path)
    (tmp_path / "nfet_tt_27.pkl").write_bytes(b"not a table")
    with pytest.raises(ValueError, match="not a gm/id table"):
        ota.table("nfet", "tt", 27, tmp_path)


def test_the_bench_must_hold_every_net_capacitance(tmp_path):
    found = ota.bench_capacitors()
    assert found == pytest.approx({"cload1": 1e-12, "cvg2": 0.3e-12, "cload2": 0.2e-12, "cvcm": 2e-12})
    deck = Path("benches/loop.sp").read_text()
    (tmp_path / "loop.sp").write_text(deck.replace("cvcm=2p", ""))
    with pytest.raises(BuildError, match="no .param cvcm"):
        ota.bench_capacitors(tmp_path / "loop.sp")
    (tmp_path / "loop.sp").write_text(deck.replace("cvcm=2p", "cvcm=2x"))
    with pytest.raises(BuildError, match="'2x'"):
        ota.bench_capacitors(tmp_path / "loop.sp")


def test_the_design_values_must_be_positive():
    values = {"r1_ohm": 100e3, "c1_f": 13e-12, "r2_ohm": 100e3, "c2_f": 10e-12, "rz_ohm": 10e3, "divider_ohm": 1e6}
    assert [use.name for use in ota.uses(values)] == ["int1", "int2", "follower"]
    with pytest.raises(BuildError, match="rz_ohm"):
        ota.uses({**values, "rz_ohm": 0})


def test_mim_constants_are_the_kits():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")
    for corner, name in (("typical", "nom"), ("high", "high"), ("low", "low")):
        text = (folder / f"parameters_cap_{name}.spice").read_text()
        found = {}
        for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            match = re.search(rf"^\.param {key} = \{{([-\d.e]+)\+corner_factor\*([-\d.e]+)\}}", text, re.M)
            assert match, f"{folder}: no {key} in parameters_cap_{name}.spice"
            found[key] = float(match[1]) + float(match[2])
        assert ota.MIM[corner] == pytest.approx((found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6), rel=1e-6)


# against the schematic's sign-off figures

def fixture():
    with open(FIXTURE, "rb") as handle:
        return tomllib.load(handle)


def least_margin_corner():
    points = fixture()["point"]
    worst = min(points, key=lambda point: min(point[name] for name in ("pm_int1_deg", "pm_int2_deg",
                                                                         "pm_follower_deg")))
    return worst["corner"]


def test_the_fixture_belongs_to_the_sizes():
    assert fixture()["sizes_digest"] == record.digest(SIZES), f"{FIXTURE} was made for other sizes; rerun its commands"


def test_the_extreme_corner_is_where_the_phase_margin_is_least():
    assert least_margin_corner() == "ff_cold"


COMPARED = [(corner, vdd) for corner in ("tt", "ff_cold") for vdd in (2.7, 3.6)]
# a comparison that misses stays here with its figures, and in the pending list
MISSES = {}


@pytest.fixture(scope="module")
def compared():
    with open(SIZES, "rb") as handle:
        sizes = tomllib.load(handle)
    values = design.read("build/netlist/design.spice")
    found = {}
    for point in fixture()["point"]:
        key = (point["corner"], point["vdd"])
        if key not in COMPARED:
            continue
        vdd, vcm, dac = point["vdd"], point["vdd"] / 2, point["idac_ua"] * 1e-6
        conditions = ota.conditions(point["corner"], vdd)
        hand = ota.evaluate(sizes, conditions, ota.uses(values), ota.Rail(values["r2_ohm"], dac))
        hand["gain_low_1v3_db"] = ota.gain_at(sizes, conditions, values["r2_ohm"], 1.3,
                                              dac + (vcm - 1.3) / values["r2_ohm"])
        hand["gain_high_1v3_db"] = ota.gain_at(sizes, conditions, values["r2_ohm"], vdd - 1.3,
                                               -dac - (vdd - 1.3 - vcm) / values["r2_ohm"])
        found[key] = (hand, point)
    assert set(found) == set(COMPARED), f"{FIXTURE} lacks {sorted(set(COMPARED) - set(found))}"
    return found


FIGURES = [
    # hand figure, sign-off figure, how far apart they may lie and in what
    ("gbw_hz", "ugf_hz", 0.15, "relative"),
    ("iq_ua", "iq_ua", 0.15, "relative"),
    ("gain_low_1v3_db", "gain_low_1v3_db", 3.0, "dB"),
    ("gain_high_1v3_db", "gain_high_1v3_db", 3.0, "dB"),
    ("gain_low_db", "gain_low_db", 6.0, "dB"),
    ("gain_high_db", "gain_high_db", 6.0, "dB"),
    ("int1", "pm_int1_deg", 10.0, "deg"),
    ("int2", "pm_int2_deg", 10.0, "deg"),
    ("follower", "pm_follower_deg", 10.0, "deg"),
]


def cases():
    found = []
    for corner, vdd in COMPARED:
        for entry in FIGURES:
            key = (corner, vdd, entry[1])
            marks = [pytest.mark.xfail(strict=True, reason=MISSES[key])] if key in MISSES else []
            found.append(pytest.param(corner, vdd, *entry, marks=marks, id=f"{corner}-{vdd}-{entry[1]}"))
    return found


@pytest.mark.parametrize("corner, vdd, name, signoff, within, unit", cases())
def test_hand_figures_against_signoff(compared, corner, vdd, name, signoff, within, unit):
    hand, point = compared[(corner, vdd)]
    if name in hand["uses"]:
        value = hand["uses"][name]["phase_margin_deg"]
    elif name == "iq_ua":
        value = hand["iq_a"] * 1e6
    else:
        value = hand[name]
    measured = point[signoff]
    distance = abs(value / measured - 1) if unit == "relative" else abs(value - measured)
    assert distance <= within, f"{name} {value:.4g} by hand against {signoff} {measured:.4g} from signoff"


def test_the_command_fails_without_the_reference(tmp_path, capsys):
    assert ota.main(["--reference", str(tmp_path / "absent.toml")]) == 1
    assert "absent.toml" in capsys.readouterr().err


def test_the_command_prints_every_corner_and_supply(capsys):
    assert ota.main([]) == 0
    printed = capsys.readouterr().out.splitlines()
    corners = [line.split("|")[1].strip() for line in printed if re.match(r"\| \w+ \| [\d.]+ \|", line)]
    assert len(corners) == 14 and set(corners) == set(lookup.CORNERS)
    assert printed[-1].startswith("one evaluation:")


def test_the_command_fails_on_a_missing_file(capsys, tmp_path):
    assert ota.main(["--against", str(tmp_path / "figures.toml")]) == 1
    assert "figures.toml" in capsys.readouterr().err


def bare_nodes(**changed):
    # a five-node ota with no capacitance but the Miller capacitors, equal sides and no mirror poles
    values = dict(gm_n=40e-6, gm_p=30e-6, p_g=1e-7, p_f=0.0, n_g=1e-7, n_f=0.0, casp_gm=50e-6, casp_gds=1e-7,
                  casn_gm=50e-6, casn_gds=1e-7, forward=40e-6, backward=40e-6, gp_g=0.0, gp_f=0.0, gn_g=0.0,
                  gn_f=0.0, mpo_gm=200e-6, mpo_cgd=0.0, mno_gm=200e-6, mno_cgd=0.0, out_g=1e-6, out_f=0.0,
                  cmp=0.8e-12, cmn=0.8e-12)
    values.update(changed)
    return ota.Nodes(**values)


def test_the_five_node_gain_falls_as_gm_over_the_miller_capacitors():
    nodes = bare_nodes()
    frequency = 1e6
    found = nodes.gain(2j * math.pi * frequency, 0.0)
    assert found.real > 0 or abs(found.real) < 0.05 * abs(found)
    assert abs(found) == pytest.approx(70e-6 / (2 * math.pi * frequency * 1.6e-12), rel=0.03)
    assert nodes.gain(1e-3, 0.0).real > 0


def test_the_five_node_gain_agrees_with_the_folded_one_on_committed_sizes(sizes, conditions):
    parts = ota.devices(sizes, conditions)
    point = ota.operating_point(parts, conditions.vdd, ota.bias_current(sizes))
    first, output = ota.first_stage(parts, point), ota.output_stage(parts, point, point["gates"])
    cp, cn = ota.mim(sizes, "cmp"), ota.mim(sizes, "cmn")
    nodes = ota.nodes(first, output, cp, cn)
    assert abs(nodes.gain(2j * math.pi * 1e-4, 1e-9)) == pytest.approx(abs(ota.dc_gain(first, output, 1e9)),
                                                                         rel=0.1)


def test_the_mirror_halves_the_current_above_its_pole():
    # the pmos and nmos inverting halves pass the mirror: at its only pole they lose 3 dB and 45 degrees
    pole = 2 * math.pi * 5e6
    nodes = bare_nodes(x2_pole=pole)
    assert nodes.mirrored(1e-3) == pytest.approx(35e-6)
    assert nodes.mirrored(1j * pole) == pytest.approx(35e-6 / (1 + 1j))
    # the cascoded diode's second pole, and the zero it gives the nmos half
    nodes = bare_nodes(x2_pole=pole, fn1_pole=4 * pole)
    s = 1j * pole
    loop = 1 + s / pole + s * s / (4 * pole * pole)
    assert nodes.mirrored(s) == pytest.approx((20e-6 * (1 + s / (4 * pole)) + 15e-6) / loop)


def test_the_node_above_the_mirror_delays_the_nmos_half_alone():
    pole = 2 * math.pi * 40e6
    nodes = bare_nodes(x1_pole=pole)
    # the pmos half enters below x1 and passes it at every frequency
    assert nodes.mirrored(1j * pole) == pytest.approx(20e-6 / (1 + 1j) + 15e-6)


def test_the_node_above_the_mirror_by_hand():
    class Small:
        def __init__(self, gm=0.0, gmb=0.0, cgg=0.0, cdd=0.0):
            self.gm, self.gmb, self.cgg, self.cdd = gm, gmb, cgg, cdd

    first = {"mp7": Small(cdd=30e-15)}
    output = {"mp9": Small(gm=40e-6, cgg=50e-15), "mn9": Small(gm=20e-6, gmb=4e-6, cdd=20e-15)}
    pole, follows = ota.x1_node(first, output, wiring_f=100e-15)
    # gm of mp8 over 200 fF, and the 200 fF times (gm + gmb of mn8) over gm of mp8 onto x2
    assert pole == pytest.approx(40e-6 / 200e-15)
    assert follows == pytest.approx(200e-15 * 24e-6 / 40e-6)


def test_a_mirror_pole_below_the_crossover_costs_phase_margin():
    use = follower()
    amplifier = ota.Amplifier(gm=70e-6, buffer=1.0, buffer_f=0.0, gate_g=1e-9, gate_f=0.0, gm_out=300e-6,
                              out_g=1e-6, out_f=0.0, miller=1.6e-12, input_f=0.0, nodes=bare_nodes())
    gbw = 70e-6 / (2 * math.pi * 1.6e-12)
    _, without = ota.crossover(amplifier, use, gbw)
    slow = ota.Amplifier(**{**amplifier.__dict__, "nodes": bare_nodes(x2_pole=2 * math.pi * gbw / 2)})
    _, with_pole = ota.crossover(slow, use, gbw)
    # a pole at half the crossover and its zero at the crossover take atan(2) - atan(1), less the crossover's fall
    assert 8 < without - with_pole < 19.5
