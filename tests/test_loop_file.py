import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hyaline_loop.loop import command, limits, loopfile, ntf, span

LOOP_FILE = Path("sizes/ctdsm.loop.toml")
PENDING = Path("signoff/pending")
ROW = re.compile(r"^(hyaline:study:loop_\S+)\s")


@pytest.fixture(scope="module")
def table():
    return loopfile.read(LOOP_FILE)


def rc_name(rc):
    return f"{rc:g}".replace(".", "p")


def test_ntf_as_built_is_that_of_the_loop_file(table):
    found = table["ntf"]
    built = ntf.as_built(loopfile.loop_of(table), found["second_scale"], 1.0, table["amplifiers"]["gbw_hz"],
                         table["amplifiers"]["design_phase_margin_deg"])
    assert built["zero_hz"] == pytest.approx(found["built_zero_hz"], rel=1e-6)
    assert built["zero_radius"] == pytest.approx(found["built_zero_radius"], rel=1e-9)
    assert built["out_of_band_gain"] == pytest.approx(found["built_out_of_band_gain"], rel=1e-6)
    assert list(built["numerator"]) == pytest.approx(found["built_numerator"], rel=1e-6, abs=1e-12)


def test_ideal_values_follow_from_the_chosen_ntf(table):
    found = table["ntf"]
    loop = command.derive((found["out_of_band_gain"], found["zero_fraction"], found["design_rc"]), found["a1"],
                          found["second_scale"])
    for key in loopfile.VALUES:
        assert loop[key] == pytest.approx(table["ideal"][key], rel=1e-6), key


@pytest.mark.parametrize("rc", [0.9, 1.1])
def test_span_figures_are_those_of_the_loop_file(table, rc):
    # the simulator is deterministic for a seed, so a stale loop file or a changed model shows here
    sweep = table["span"]
    index = sweep["rc"].index(rc)
    ideal = span.run(loopfile.loop_of(table, "ideal"), rc, records=sweep["records"], seed=sweep["seed"])
    assert ideal.mean == pytest.approx(sweep["sqnr_db"][index], abs=0.002)
    point = span.run(loopfile.loop_of(table), rc, records=sweep["records"], seed=sweep["seed"],
                     **command.tracking(table["amplifiers"]["gbw_hz"], rc))
    assert point.mean == pytest.approx(sweep["amplifier_sqnr_db"][index], abs=0.002)
    assert point.peak == pytest.approx([sweep["peak_v1_v"][index], sweep["peak_v2_v"][index]], abs=2e-4)


def misses(table):
    sweep, reset, overload = table["span"], table["reset"], table["overload"]
    found = set()
    for index, rc in enumerate(sweep["rc"]):
        if sweep["amplifier_sqnr_db"][index] < sweep["target_db"][index]:
            found.add(f"hyaline:study:loop_sqnr_rc{rc_name(rc)}")
        if not sweep["stable"][index]:
            found.add(f"hyaline:study:loop_stable_rc{rc_name(rc)}")
        if not sweep["within_swing"][index]:
            found.add(f"hyaline:study:loop_swing_rc{rc_name(rc)}")
    for index, rc in enumerate(reset["rc"]):
        if not reset["stable"][index]:
            found.add(f"hyaline:study:loop_reset_stable_rc{rc_name(rc)}")
    if not table["amplifiers"]["met"]:
        found.add("hyaline:study:loop_window")
    for rc, cost in zip(table["limits"]["rz_step_rc"], table["limits"]["rz_step_cost_db"]):
        if cost >= limits.COST_LIMIT:
            found.add(f"hyaline:study:loop_rz_step_rc{rc_name(rc)}")
    for rc, recovered in zip(overload["rc"], overload["recovered"]):
        if not recovered:
            found.add(f"hyaline:study:loop_overload_rc{rc_name(rc)}")
    return found


def test_pending_lists_every_miss_of_the_loop_file_and_nothing_met(table):
    listed = {match[1] for line in PENDING.read_text().splitlines() if (match := ROW.match(line))}
    assert listed == misses(table)


def test_misses_are_found_in_both_directions(table):
    count, resets, cases = len(table["span"]["rc"]), len(table["reset"]["rc"]), len(table["overload"]["rc"])
    worse = {**table, "span": {**table["span"], "amplifier_sqnr_db": [0.0] * count},
             "reset": {**table["reset"], "stable": [False] * resets},
             "amplifiers": {**table["amplifiers"], "met": False},
             "limits": {**table["limits"], "rz_step_cost_db": [1.0, 1.0]},
             "overload": {**table["overload"], "recovered": [False] * cases}}
    better = {**table, "span": {**table["span"], "amplifier_sqnr_db": [99.0] * count,
                                "stable": [True] * count, "within_swing": [True] * count},
              "reset": {**table["reset"], "stable": [True] * resets},
              "amplifiers": {**table["amplifiers"], "met": True},
              "limits": {**table["limits"], "rz_step_cost_db": [0.999, 0.999]},
              "overload": {**table["overload"], "recovered": [True] * cases}}
    assert {f"hyaline:study:loop_sqnr_rc{rc_name(rc)}" for rc in span.SPAN} | {
        "hyaline:study:loop_window", "hyaline:study:loop_rz_step_rc0p9", "hyaline:study:loop_rz_step_rc1p1",
        "hyaline:study:loop_reset_stable_rc0p7", "hyaline:study:loop_overload_rc1p87"} <= misses(worse)
    assert misses(better) == set()


def test_table_prints_every_figure_the_issue_names(table):
    text = command.table(table)
    for rc in ("0.9", "1", "1.1"):
        assert re.search(rf"^{re.escape(rc)}\s+\d+\.\d\d", text, re.M), rc
    for rc in ("0.59", "0.75", "1", "1.29", "1.4", "1.55"):
        assert re.search(rf"^  {re.escape(rc)}\s+\d+\s+\d\.\d{{4}}\s+\d\.\d{{4}}\s+\d+\.\d\d", text, re.M), rc
    for words in ("recovers in", "G = ", "window: gbw times rc from 0.8 to 1.2", "worst cost inside it",
                  "untracked", "first ", "second ", "rz step cost at rc 0.9", "rz step cost at rc 1.1",
                  "ntf as built", "reset code 8", "reset code, effective rc 0.7", "reset code, effective rc 1.87",
                  "phase margins costed: 55, 75, 85", "c1: ", "c2: "):
        assert words in text, words


def run_command(*arguments, cwd=None):
    found = shutil.which("hyaline-loop")
    assert found, "hyaline-loop is not on the PATH; install the project as the README says"
    return subprocess.run([found, *arguments], capture_output=True, text=True, cwd=cwd, timeout=120)


def test_command_prints_the_table_of_the_loop_file():
    done = run_command("loop", "--table", str(LOOP_FILE.resolve()))
    assert done.returncode == 0, done.stderr
    assert "rz step cost" in done.stdout


def test_command_fails_clearly_on_a_missing_loop_file(tmp_path):
    done = run_command("loop", "--table", str(tmp_path / "none.toml"))
    assert done.returncode == 1
    assert "no loop file" in done.stderr


def test_command_fails_clearly_on_a_garbled_loop_file(tmp_path):
    path = tmp_path / "loop.toml"
    path.write_text(LOOP_FILE.read_text().replace("[values]", "[values", 1))
    done = run_command("loop", "--table", str(path))
    assert done.returncode == 1
    assert "hyaline-loop: error:" in done.stderr and str(path) in done.stderr


def test_command_leaves_no_output_where_it_can_not_write(tmp_path):
    blocked = tmp_path / "file"
    blocked.write_text("")
    table = loopfile.read(LOOP_FILE)
    with pytest.raises(OSError):
        loopfile.write(blocked / "loop.toml", table)
    assert not list(tmp_path.glob("**/*.partial"))


def test_slew_limits_of_the_loop_file_follow_its_slopes(table):
    found = table["limits"]
    window = limits.SLEW_SHARE * (1 - table["clock"]["alpha"]) * table["clock"]["period"]
    for index, rc in enumerate(found["rc"]):
        assert found["slew1_at_rc_v_per_s"][index] == pytest.approx(found["slope1_v_per_s"][index])
        assert found["slew2_at_rc_v_per_s"][index] == pytest.approx(found["slope2_v_per_s"][index]
                                                                   + found["rz_step_v"][index] / window)
    values = table["values"]
    # the rz step by hand: 2 i2 rz at 3.6 V, with i2 = fs_ratio vdd dac2_ratio / r1; v1 follows the
    # divider's share of the step, which takes off a part in about divider rz / r2; i2 goes as 1/rc and
    # rz as rc, so the step is the same at every rc
    by_hand = 2 * values["fs_ratio"] * found["supply_v"] * values["dac2_ratio"] / values["r1"] * values["rz"]
    assert found["rz_step_v"] == pytest.approx([by_hand] * len(found["rc"]), rel=5e-3)


@pytest.mark.parametrize("column", [1, 2])
def test_worst_slew_limit_is_the_largest_referred_to_nominal_rc(table, column):
    found = table["limits"]
    referred = [limit * rc for limit, rc in zip(found[f"slew{column}_at_rc_v_per_s"], found["rc"])]
    assert found[f"slew{column}_v_per_s"] == pytest.approx(max(referred))
    assert found[f"slew{column}_rc"] == found["rc"][int(np.argmax(referred))]


def test_slew_span_picks_the_worst_in_both_orders():
    loop = {"alpha": 0.5}
    rates = {0.59: (3.0, 1.0, 0.0), 1.55: (1.0, 1.0, 0.1)}
    window = limits.SLEW_SHARE * 0.5 * 250e-9
    for order in ((0.59, 1.55), (1.55, 0.59)):
        _, worst = limits.worst_slew(loop, order, [rates[rc] for rc in order])
        assert worst[0] == (pytest.approx(3.0 * 0.59), 0.59)
        assert worst[1] == (pytest.approx((1.0 + 0.1 / window) * 1.55), 1.55)
