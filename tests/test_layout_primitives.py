import itertools

import klayout.db as db
import pytest

from hyaline_loop.layout import tech
from hyaline_loop.layout.guard_ring_check import check
from hyaline_loop.layout.primitives import device, matched_pair, mim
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
]


@pytest.mark.parametrize("name,make", BLOCKS)
def test_pins_reach_their_edge(name, make):
    block = make(_layout())
    for pins in block.pins.values():
        for pin in pins:
            assert pin.layer == "met1"
            if pin.reach in ("bottom", "both"):
                assert pin.box.bottom == pytest.approx(block.bbox.bottom)
            if pin.reach in ("top", "both"):
                assert pin.box.top == pytest.approx(block.bbox.top)


@pytest.mark.parametrize("name,make", BLOCKS)
def test_pins_of_other_nets_keep_their_spacing(name, make):
    block = make(_layout())
    pins = [(net, pin) for net, entries in block.pins.items() for pin in entries]
    for (net, one), (other_net, other) in itertools.combinations(pins, 2):
        if net == other_net:
            continue
        gap = max(one.box.left - other.box.right, other.box.left - one.box.right)
        shared = {"top", "both"} if one.reach in ("top", "both") else {"bottom", "both"}
        if other.reach in shared:
            assert gap >= tech.MET1_SPACE - 1e-9, (net, other_net)


def test_matched_pair_pins():
    block = matched_pair(_layout(), "pair", "nfet", 2, 1, 4)
    assert set(block.pins) == {"ga", "gb", "da", "db", "s", "b"}
    assert len(block.pins["ga"]) == len(block.pins["gb"]) == 4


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
