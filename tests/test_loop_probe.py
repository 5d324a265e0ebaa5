import re

import numpy as np
import pytest

from hyaline_loop import spice

# the stand-in ota of tests/cases
GM1, RA, CA, GM2, ROUT, COUT = 100e-6, 10e6, 3e-12, 1e-3, 1e3, 20e-12
INDUCTOR = 1e9
DESIGN = {"ibias_ota": 2e-6, "r1_ohm": 100e3, "c1_f": 15e-12, "r2_ohm": 100e3, "c2_f": 12e-12, "rz_ohm": 10e3,
          "divider_ohm": 1e6, "r1_w_um": 1.41, "r1_l_um": 67.665, "c1_unit_um": 20, "c1_unit_f": 8.12045e-13,
          "gbw_design_hz": 8e6}
# the gbw of tests/cases/ota_gbw_55.spice, gm over the integrating capacitance of its first stage
STAND_IN_GBW_HZ = 100e-6 / (2 * np.pi * 1.98944e-12)


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def return_ratios(values, s):
    p = values
    front = GM1 * parallel(RA, 1 / (s * CA)) * GM2
    feedback1 = parallel(1 / (s * p["c1_f"]), s * INDUCTOR)
    load1 = parallel(ROUT, 1 / (s * (COUT + p["cload1"])), p["r2_ohm"], feedback1 + p["r1_ohm"])
    first = front * load1 * p["r1_ohm"] / (p["r1_ohm"] + feedback1)
    feedback2 = parallel(p["rz_ohm"] + 1 / (s * p["c2_f"]), s * INDUCTOR)
    ground2 = parallel(p["r2_ohm"], 1 / (s * p["cvg2"]))
    load2 = parallel(ROUT, 1 / (s * (COUT + p["cload2"])), p["divider_ohm"], feedback2 + ground2)
    second = front * load2 * ground2 / (ground2 + feedback2)
    follower = front * parallel(ROUT, 1 / (s * (COUT + p["cvcm"])), p["divider_ohm"])
    return first, second, follower


def margin(frequency, ratio):
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    crossing = np.where((gain[:-1] >= 0) & (gain[1:] < 0))[0][-1]
    share = gain[crossing] / (gain[crossing] - gain[crossing + 1])
    ugf = frequency[crossing] * (frequency[crossing + 1] / frequency[crossing]) ** share
    return ugf, 180 + np.interp(np.log(ugf), np.log(frequency), phase)


def deck(tmp_path, changes, stand_in="tests/cases/ota_two_pole.spice"):
    text = open("benches/loop.sp").read()
    values = dict(DESIGN)
    for line in re.findall(r"^\.param (.*)$", text, re.M):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            values[name] = float(value.replace("meg", "e6").replace("k", "e3").replace("p", "e-12"))
    for name, value in changes.items():
        if name not in DESIGN:
            text, count = re.subn(rf"\b{name}=\S+", f"{name}={value:g}", text)
            assert count == 1, name
    values.update(changes)
    (tmp_path / "build/netlist").mkdir(parents=True)
    parameters = "".join(f".param {name} = {values[name]:g}\n" for name in DESIGN)
    (tmp_path / "build/netlist/design.spice").write_text(parameters)
    body = text.split("\n", 1)[1].replace("$ROOT", str(tmp_path))
    cells = open(stand_in).read() + open("tests/cases/bias_ideal.spice").read()
    return f"* loop probe against a two-pole ota\n{spice.header('tt', 27, 2.7)}{cells}{body}", values


@pytest.mark.parametrize("changes, least", [
    ({}, "pm_follower_deg"),
    ({"cvg2": 3e-12}, "pm_int2_deg"),
    ({"cload1": 60e-12}, "pm_int1_deg"),
    ({"divider_ohm": 1e3}, "pm_int1_deg"),
])
def test_probe_matches_the_hand_return_ratio(tmp_path, changes, least):
    text, values = deck(tmp_path, changes)
    printed = spice.figures(spice.run(text, tmp_path / "run"))

    frequency = np.logspace(3, 9, 6001)
    first, second, follower = return_ratios(values, 2j * np.pi * frequency)
    hand = {}
    hand["ugf_hz"], hand["pm_int1_deg"] = margin(frequency, first)
    hand["ugf_int2_hz"], hand["pm_int2_deg"] = margin(frequency, second)
    hand["ugf_follower_hz"], hand["pm_follower_deg"] = margin(frequency, follower)
    hand["loop_gain_db"] = 20 * np.log10(abs(return_ratios(values, 2j * np.pi * 31.25e3)[0]))

    for name in ("ugf_hz", "ugf_int2_hz", "ugf_follower_hz"):
        assert printed[name] == pytest.approx(hand[name], rel=0.02), name
    for name in ("pm_int1_deg", "pm_int2_deg", "pm_follower_deg"):
        assert printed[name] == pytest.approx(hand[name], abs=1.0), name
    assert printed["loop_gain_db"] == pytest.approx(hand["loop_gain_db"], abs=0.2)
    assert 20 < hand[least] < 85
    assert min(hand[name] for name in ("pm_int1_deg", "pm_int2_deg", "pm_follower_deg")) == hand[least]
    assert printed["pm_deg"] == pytest.approx(printed[least])


def test_gbw_reading_of_a_two_pole_loop_at_55_degrees(tmp_path):
    text, _ = deck(tmp_path, {}, "tests/cases/ota_gbw_55.spice")
    printed = spice.figures(spice.run(text, tmp_path / "run"))
    assert printed["pm_int1_deg"] == pytest.approx(55, abs=1.5)
    # the crossover of such a loop lies at 0.82 of its gbw, the reading a fifth of the way down at the gbw
    assert printed["ugf_hz"] / STAND_IN_GBW_HZ == pytest.approx(0.82, abs=0.02)
    assert printed["gbw_hz"] == pytest.approx(STAND_IN_GBW_HZ, rel=0.03)
    # kit copies of r1 and of c1's unit at tt, within the kit's rounding of their nominal
    assert printed["rc"] == pytest.approx(1, abs=0.002)
    assert printed["gbw_rc_ratio"] == pytest.approx(printed["gbw_hz"] * printed["rc"] / 8e6, rel=1e-4)
