import klayout.db as db
import pytest
from conftest import assert_pins_keep_their_spacing, assert_pins_reach_their_edge

from hyaline_loop.layout import tech
from hyaline_loop.layout.guard_ring_check import check
from hyaline_loop.layout.primitives import device, matched_pair, mim, ratioed_pair
from hyaline_loop.layout.probe import build


def _layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


BLOCKS = [
    ("nfet", lambda layout: device(layout, "a", "nfet", 4, 1, 2)),
    ("pfet", lambda layout: device(layout, "a", "pfet", 3, 0.5, 5)),
    ("nfet pair", lambda layout: matched_pair(layout, "a", "nfet", 2, 1, 2)),
    ("pfet pair", lambda layout: matched_pair(layout, "a", "pfet", 4, 0.5, 4)),
    ("nfet ratio", lambda layout: ratioed_pair(layout, "a", "nfet", 4.4, 2, 2, 8)),
    ("pfet ratio", lambda layout: ratioed_pair(layout, "a", "pfet", 1, 0.5, 3, 4)),
    ("long ratio", lambda layout: ratioed_pair(layout, "a", "nfet", 1, 2, 2, 30)),
]


@pytest.mark.parametrize("name,make", BLOCKS)
def test_pins_reach_their_edge(name, make):
    block = make(_layout())
    assert_pins_reach_their_edge(block)


@pytest.mark.parametrize("name,make", BLOCKS)
def test_pins_of_other_nets_keep_their_spacing(name, make):
    block = make(_layout())
    assert_pins_keep_their_spacing(block)


def test_matched_pair_pins():
    block = matched_pair(_layout(), "pair", "nfet", 2, 1, 4)
    assert set(block.pins) == {"ga", "gb", "da", "db", "s", "b"}
    assert len(block.pins["ga"]) == len(block.pins["gb"]) == 4


def _fingers(layout, block):
    # each drawn gate with a gate pin, named by the source and drain strips either side of it
    gates = db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.DIFF)))
    gates &= db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.POLY)))
    inputs = {round(pin.box.center().x, 3) for pin in block.pins["g"]}
    columns = sorted((pin.box.center().x, net) for net in ("sa", "da", "sb", "db") for pin in block.pins[net])
    found = []
    for gate in gates.merged().each():
        box = gate.bbox()
        left, right = box.left * tech.DBU, box.right * tech.DBU
        if round((left + right) / 2, 3) not in inputs:
            continue
        before = max((x, net) for x, net in columns if x < left)[1]
        after = min((x, net) for x, net in columns if x > right)[1]
        found.append(((left + right) / 2, before, after))
    return found


@pytest.mark.parametrize("fingers", [(2, 8), (1, 2), (3, 4), (5, 2), (4, 4), (2, 30)])
def test_ratioed_pair_is_common_centroid(fingers):
    layout = _layout()
    block = ratioed_pair(layout, "ratio", "nfet", 1, 2, *fingers)
    found = _fingers(layout, block)
    centroids = []
    for side, count in zip("ab", fingers):
        mine = [(x, before, after) for x, before, after in found if before[1] == side]
        assert len(mine) == count
        assert all({before, after} == {"s" + side, "d" + side} for _, before, after in mine)
        centroids.append(sum(x for x, _, _ in mine) / count)
    assert centroids[0] == pytest.approx(centroids[1], abs=0.005)


def test_ratioed_pair_sources_face_both_ways():
    layout = _layout()
    found = _fingers(layout, ratioed_pair(layout, "ratio", "nfet", 4.4, 2, 2, 8))
    for side in "ab":
        left = sum(1 for _, before, _ in found if before == "s" + side)
        right = sum(1 for _, _, after in found if after == "s" + side)
        assert left == right


def test_ratioed_pair_pins():
    block = ratioed_pair(_layout(), "ratio", "nfet", 4.4, 2, 2, 8)
    assert set(block.pins) == {"g", "da", "sa", "db", "sb", "b"}
    assert len(block.pins["g"]) == 10
    assert block.finger_width == pytest.approx(4.4)
    assert block.length == pytest.approx(2)


@pytest.mark.parametrize("fingers", [(1, 1), (3, 5), (0, 4), (2, 0)])
def test_ratioed_pair_without_a_common_centroid_is_refused(fingers):
    with pytest.raises(ValueError):
        ratioed_pair(_layout(), "ratio", "nfet", 4.4, 2, *fingers)


def test_odd_pair_fingers_are_refused():
    with pytest.raises(ValueError):
        matched_pair(_layout(), "pair", "nfet", 3, 1, 3)


def test_narrow_finger_is_refused():
    with pytest.raises(ValueError):
        device(_layout(), "small", "nfet", 0.6, 1, 2)


def test_mim_terminals():
    block = mim(_layout(), "cap", 5, 5, 4)
    assert block.pins["bottom"][0].layer == "met3"
    assert block.pins["top"][0].layer == "met4"


def test_probe_is_written_and_ringed(tmp_path):
    ports = build(tmp_path)
    assert len(ports) == 21
    netlist = (tmp_path / "probe.spice").read_text()
    assert " m=" not in netlist
    passed, message = check(str(tmp_path / "probe.gds"), "probe")
    assert passed, message
