import pytest

from hyaline_loop.benches import swing, within
from hyaline_loop.blocks import design
from hyaline_loop.files import BuildError

DESIGN = """* design parameters
.param ibias_ota = 2e-06
.param iq_tt_ua = 10
.param iq_ss_hot_ua = 14.5
"""


def iq_run(tmp_path, log, corner="tt", parameters=DESIGN):
    (tmp_path / "run.log").write_text(log)
    path = tmp_path / "design.spice"
    path.write_text(parameters)
    return within.main({"SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(tmp_path)}, path)


@pytest.mark.parametrize("current, expected", [(13.01, 0), (12.99, 1), (6.99, 0), (7.01, 1), (10, 1)])
def test_iq_within_turns_at_the_tolerance_on_both_sides(current, expected):
    assert within.judge(current, 10, 0.3) == expected


def test_iq_post_reads_the_corner_of_its_run(tmp_path, capsys):
    assert iq_run(tmp_path, "iq_ua = 18.8\niq_tolerance = 0.3\n", "ss_hot") == 0
    assert capsys.readouterr().out.splitlines() == ["iq_nominal_ua = 14.5", "iq_within = 1"]
    assert iq_run(tmp_path, "iq_ua = 18.8\niq_tolerance = 0.3\n", "tt") == 0
    assert capsys.readouterr().out.splitlines()[-1] == "iq_within = 0"


@pytest.mark.parametrize("log, corner, parameters, message", [
    ("iq_tolerance = 0.3\n", "tt", DESIGN, "iq_ua"),
    ("iq_ua = nan\niq_tolerance = 0.3\n", "tt", DESIGN, "iq_ua"),
    ("iq_ua = 10\niq_tolerance = 0.3\n", "ff_cold", DESIGN, "iq_ff_cold_ua"),
    ("iq_ua = 10\niq_tolerance = 0.3\n", "tt", DESIGN + ".param iq_tt_cold_ua = 1o\n", "not a number"),
    ("iq_ua = 10\niq_tolerance = 0.3\n", "tt", DESIGN + "iq_tt_hot_ua 12\n", "can't read"),
])
def test_iq_post_fails_on_missing_or_garbled_input(tmp_path, capsys, log, corner, parameters, message):
    assert iq_run(tmp_path, log, corner, parameters) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_iq_post_fails_without_a_log(tmp_path, capsys):
    path = tmp_path / "design.spice"
    path.write_text(DESIGN)
    assert within.main({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path)}, path) == 1
    assert "no such log" in capsys.readouterr().err


def test_design_file_is_read_and_a_missing_one_fails(tmp_path):
    path = tmp_path / "design.spice"
    path.write_text(DESIGN)
    assert design.read(path) == {"ibias_ota": 2e-6, "iq_tt_ua": 10, "iq_ss_hot_ua": 14.5}
    with pytest.raises(BuildError, match="no design parameter file"):
        design.read(tmp_path / "none.spice")


def swing_log(low, high, floor=60):
    lines = [f"gain_floor_db = {floor}"]
    lines += [f"swing_point low {distance} {gain}" for distance, gain in low]
    lines += [f"swing_point high {distance} {gain}" for distance, gain in high]
    return "\n".join(lines) + "\n"


# gain rises by 10 dB per 0.1 V from the rail; the floor is crossed at 0.25 V from vss and 0.15 V from vdd
LOW = [(0.1, 45), (0.2, 55), (0.3, 65), (0.4, 75)]
HIGH = [(0.1, 55), (0.2, 65), (0.3, 75), (0.4, 85)]


def test_swing_edges_by_hand():
    found = swing.figures(swing_log(LOW, HIGH), 2.7)
    assert found["swing_low_v"] == pytest.approx(0.25)
    assert found["swing_high_v"] == pytest.approx(2.7 - 0.15)


def test_swing_sides_are_not_exchanged():
    found = swing.figures(swing_log(HIGH, LOW), 3.6)
    assert found["swing_low_v"] == pytest.approx(0.15)
    assert found["swing_high_v"] == pytest.approx(3.6 - 0.25)


def test_swing_edge_is_the_first_dip_from_the_middle():
    # a dip far from the rail ends the range even though the gain recovers nearer the rail
    table = {0.1: 70, 0.2: 70, 0.3: 50, 0.4: 70}
    assert swing.edge(table, 60) == pytest.approx(0.35)


def test_swing_edges_at_the_ends_of_the_sweep():
    assert swing.edge({0.05: 61, 0.5: 80}, 60) == 0.05
    assert swing.edge({0.05: 30, 0.5: 59.9}, 60) is None
    found = swing.figures(swing_log([(0.05, 30), (0.5, 59)], HIGH), 2.7)
    assert found["swing_low_v"] == pytest.approx(1.35)


@pytest.mark.parametrize("log, message", [
    (swing_log(LOW, HIGH).replace("gain_floor_db = 60\n", ""), "gain_floor_db"),
    (swing_log(LOW, []), "high side"),
    (swing_log(LOW, HIGH) + "swing_point low 0.5\n", "can't read"),
    (swing_log(LOW, HIGH) + "swing_point middle 0.5 70\n", "can't read"),
    (swing_log(LOW, HIGH) + "swing_point low 0.5 nan\n", "can't read"),
    (swing_log(LOW, HIGH) + "swing_point low 0.3 66\n", "two points"),
])
def test_swing_fails_on_missing_or_garbled_points(log, message):
    with pytest.raises(BuildError, match=message):
        swing.figures(log, 2.7)


def test_swing_post_prints_figures_and_fails_without_its_log(tmp_path, capsys):
    (tmp_path / "run.log").write_text(swing_log(LOW, HIGH))
    assert swing.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "2.7"}) == 0
    assert capsys.readouterr().out.splitlines() == ["swing_low_v = 0.2500", "swing_high_v = 2.5500"]
    assert swing.main({"SIGNOFF_DIR": str(tmp_path / "none"), "SIGNOFF_VDD": "2.7"}) == 1
    assert swing.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "two"}) == 1
    assert capsys.readouterr().out == ""


def test_posts_fail_without_their_settings(tmp_path, capsys):
    assert within.main({"SIGNOFF_DIR": str(tmp_path)}, tmp_path / "design.spice") == 1
    assert swing.main({"SIGNOFF_VDD": "2.7"}) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_CORNER must be set" in captured.err and "SIGNOFF_DIR must be set" in captured.err
    assert captured.out == ""
