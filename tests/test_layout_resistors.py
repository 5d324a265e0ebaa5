import klayout.db as db
import pytest
from conftest import assert_pins_keep_their_spacing, assert_pins_reach_their_edge

from hyaline_loop import spice
from hyaline_loop.layout import tech
from hyaline_loop.layout.primitives import resistor_array, unit_ohms
from hyaline_loop.layout.resistors import LENGTH_MIN, WIDTHS


def _layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


ARRAYS = [
    (1.41, 4.0, "ABBA", 1),
    (1.41, 6.0, "ABBBBBBBBA", 1),
    (0.69, 4.0, "ABBA", 1),
    (0.69, 6.0, "ABBBBBBBBA", 1),
    (0.35, LENGTH_MIN, "A", 0),
    (5.73, 2.0, "ABAB", 2),
    (2.85, 3.0, "ABCCBA", 1),
    (0.69, 2.0, "ABCDEABCDE", 1),
]


def _make(case, layout=None):
    w, length, order, dummies = case
    return resistor_array(layout or _layout(), "r", w, length, order, dummies)


@pytest.mark.parametrize("case", ARRAYS, ids=lambda case: f"{case[2]}-{case[0]:g}")
def test_pins_reach_their_edge(case):
    block = _make(case)
    assert_pins_reach_their_edge(block)


@pytest.mark.parametrize("case", ARRAYS, ids=lambda case: f"{case[2]}-{case[0]:g}")
def test_pins_of_other_nets_keep_their_spacing(case):
    block = _make(case)
    assert_pins_keep_their_spacing(block)


@pytest.mark.parametrize("case", ARRAYS, ids=lambda case: f"{case[2]}-{case[0]:g}")
def test_one_poly_strip_per_unit_and_dummy(case):
    w, _, order, dummies = case
    layout = _layout()
    block = _make(case, layout)
    strips = db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.POLY))).merged()
    assert strips.count() == len(order) + 2 * dummies
    assert all(polygon.bbox().width() * tech.DBU == pytest.approx(w) for polygon in strips.each())


@pytest.mark.parametrize("case", ARRAYS, ids=lambda case: f"{case[2]}-{case[0]:g}")
def test_each_letter_has_two_ends(case):
    _, _, order, dummies = case
    block = _make(case)
    wanted = {f"{letter}{end}" for letter in order for end in (1, 2)}
    assert set(block.pins) == wanted | ({"dummy"} if dummies else set())
    for letter in set(order):
        assert len(block.pins[f"{letter}1"]) == len(block.pins[f"{letter}2"]) == 1
    if dummies:
        assert len(block.pins["dummy"]) == 2 * dummies


def test_series_ends_alternate():
    block = resistor_array(_layout(), "r", 1.41, 4.0, "ABBBBBBBBA")
    assert [block.pins[name][0].reach for name in ("A1", "A2", "B1", "B2")] == ["bottom"] * 4
    block = resistor_array(_layout(), "r", 1.41, 4.0, "ABBBA")
    assert block.pins["B2"][0].reach == "top"


@pytest.mark.parametrize("w", [0.3, 0.5, 1.4, 1.42, 6.0])
def test_width_off_the_kit_list_is_refused(w):
    with pytest.raises(ValueError, match="widths"):
        resistor_array(_layout(), "r", w, 4.0, "ABBA")


@pytest.mark.parametrize("w", WIDTHS)
def test_every_kit_width_is_drawn(w):
    assert resistor_array(_layout(), "r", w, 4.0, "AB").pins["A1"]


@pytest.mark.parametrize("length", [0.0, -2.0, LENGTH_MIN - 0.005])
def test_short_length_is_refused(length):
    with pytest.raises(ValueError, match="length"):
        resistor_array(_layout(), "r", 1.41, length, "ABBA")


def test_shortest_length_is_drawn():
    block = resistor_array(_layout(), "r", 1.41, LENGTH_MIN, "ABBA")
    assert set(block.pins) == {"A1", "A2", "B1", "B2", "dummy"}


@pytest.mark.parametrize("order", ["", "ACCA", "BB", "AbbA", "A BBA", "A-A"])
def test_bad_order_is_refused(order):
    with pytest.raises(ValueError):
        resistor_array(_layout(), "r", 1.41, 4.0, order)


def test_negative_dummies_are_refused():
    with pytest.raises(ValueError):
        resistor_array(_layout(), "r", 1.41, 4.0, "ABBA", dummies=-1)


def test_straps_past_the_tracks_of_a_head_are_refused():
    # five crossing straps fill the five met2 tracks of a head, a sixth does not fit
    assert resistor_array(_layout(), "r", 0.69, 2.0, "ABCDEABCDE").pins["E2"]
    with pytest.raises(ValueError, match="met2 tracks"):
        resistor_array(_layout(), "r", 0.69, 2.0, "ABCDEFABCDEF")


@pytest.mark.parametrize("w", [0.34, 0.70])
def test_unit_ohms_refuses_widths_off_the_list(w):
    with pytest.raises(ValueError):
        unit_ohms(w, 4.0)


def test_unit_ohms_agrees_with_the_kit_model(tmp_path):
    sizes = [(w, length) for w in WIDTHS for length in (LENGTH_MIN, 4.0, 20.0)]
    lines = [spice.models("tt")]
    for index, (w, length) in enumerate(sizes):
        lines.append(f"i{index} 0 n{index} dc 1u")
        lines.append(f"x{index} n{index} 0 0 sky130_fd_pr__res_xhigh_po w={w} l={length}")
    lines.append(".control\nop")
    lines += [f"let ohms{index} = v(n{index}) / 1u\nprint ohms{index}" for index in range(len(sizes))]
    lines.append(".endc")
    found = spice.figures(spice.run("\n".join(lines), tmp_path))
    for index, (w, length) in enumerate(sizes):
        assert unit_ohms(w, length) == pytest.approx(found[f"ohms{index}"], rel=0.02), (w, length)
