import re
import shutil

import pytest

from hyaline_loop.blocks import netlist
from hyaline_loop.files import BuildError

SCHEMATIC = "xschem/ota.sch"
SIZES = "tests/cases/ota.hand.toml"


def built(tmp_path, sizes=SIZES):
    return netlist.build("ota", SCHEMATIC, sizes, tmp_path / "ota.spice").read_text()


def test_every_device_takes_its_size(tmp_path):
    text = built(tmp_path)
    sizes = netlist.read_sizes(SIZES)
    cards = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(cards) == 35
    for card in cards:
        fields = dict(word.split("=") for word in card if "=" in word)
        entry = sizes[card[0][1:].lower()]
        assert float(fields["W"]) == pytest.approx(entry["w"])
        assert float(fields["L"]) == pytest.approx(entry["l"])
    assert " m=" not in text.lower()
    assert text.splitlines()[1] == ".subckt ota inp inm out ibias vdd vddo vss"


def test_finger_count_sets_the_diffusion_area(tmp_path):
    # mpo, 60 um in ten fingers of 6 um: five drains and six sources of 6 um x 0.29 um
    card = next(line for line in built(tmp_path).splitlines() if line.startswith("XMPO "))
    assert "nf=10" in card
    assert re.search(r"ad=8\.7\b", card) and re.search(r"as=10\.44\b", card)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(BuildError, match="no such sizes file"):
        built(tmp_path, tmp_path / "none.toml")
    assert not (tmp_path / "ota.spice").exists()


def test_garbled_sizes_file_fails(tmp_path):
    garbled = tmp_path / "sizes.toml"
    garbled.write_text("[mno]\nw = 30\nl = \n")
    with pytest.raises(BuildError):
        built(tmp_path, garbled)
    assert not (tmp_path / "ota.spice").exists()


def test_a_device_without_size_fails(tmp_path):
    text = open(SIZES).read()
    cut = tmp_path / "sizes.toml"
    cut.write_text(re.sub(r"\[mno\]\n(.*\n)*?\n", "", text))
    with pytest.raises(BuildError, match="mno"):
        built(tmp_path, cut)
    assert not (tmp_path / "ota.spice").exists()


def test_a_negative_or_fractional_finger_count_fails(tmp_path):
    text = open(SIZES).read()
    for bad in ("nf = 2.5", "nf = -2"):
        changed = tmp_path / "sizes.toml"
        changed.write_text(text.replace("[mno]\nw = 30\nl = 2\nnf = 6", f"[mno]\nw = 30\nl = 2\n{bad}"))
        with pytest.raises(BuildError):
            built(tmp_path, changed)


def test_a_finger_under_the_minimum_width_fails(tmp_path):
    text = open(SIZES).read()
    narrow = tmp_path / "sizes.toml"
    narrow.write_text(text.replace("[mno]\nw = 30\nl = 2\nnf = 6", "[mno]\nw = 2\nl = 2\nnf = 6"))
    with pytest.raises(BuildError, match="minimum"):
        built(tmp_path, narrow)


def test_a_multiplier_on_the_schematic_fails(tmp_path):
    schematic = tmp_path / "ota.sch"
    shutil.copy("xschem/ota.sym", tmp_path / "ota.sym")
    text = open(SCHEMATIC).read()
    assert "name=MNO L=l_mno W=w_mno nf=nf_mno mult=1 " in text
    schematic.write_text(text.replace("name=MNO L=l_mno W=w_mno nf=nf_mno mult=1 ",
                                      "name=MNO L=l_mno W=w_mno nf=nf_mno mult=4 "))
    with pytest.raises(BuildError, match="repeat the instance"):
        netlist.build("ota", schematic, SIZES, tmp_path / "ota.spice")
    assert not (tmp_path / "ota.spice").exists()


def test_an_unused_size_entry_fails(tmp_path):
    extra = tmp_path / "sizes.toml"
    extra.write_text(open(SIZES).read() + "\n[mspare]\nw = 1\nl = 1\nnf = 1\n")
    with pytest.raises(BuildError, match="mspare"):
        built(tmp_path, extra)


def test_comparator_netlist_has_its_ports_and_devices(tmp_path):
    text = netlist.build("comparator", "xschem/comparator.sch", "sizes/comparator.toml",
                         tmp_path / "comparator.spice").read_text()
    assert text.splitlines()[1] == ".subckt comparator inp inm clk dout doutb vdd vss"
    cards = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(cards) == 37
    assert " m=" not in text.lower()
    # the strongarm's pairs, the named sr-latch output, and the retiming latch's output stage
    nodes = {card[0]: card[1:5] for card in cards}
    assert nodes["XM1"] == ["na", "inp", "tail", "vss"] and nodes["XM2"] == ["nb", "inm", "tail", "vss"]
    assert nodes["XM5"] == ["outm", "outp", "vdd", "vdd"] and nodes["XM6"] == ["outp", "outm", "vdd", "vdd"]
    assert {"decision", "decisionb"} <= {node for card in cards for node in card[1:5]}
    assert nodes["XMON2"][:2] == ["dout", "doutb"]


def test_comparator_ports_in_another_order_fail(tmp_path):
    text = open("xschem/comparator.sch").read()
    schematic = tmp_path / "comparator.sch"
    schematic.write_text(text.replace("{name=p1 lab=inp}", "{name=p1 lab=inpx}"))
    with pytest.raises(BuildError, match="ports"):
        netlist.build("comparator", schematic, "sizes/comparator.toml", tmp_path / "comparator.spice")
    assert not (tmp_path / "comparator.spice").exists()


def bias_built(tmp_path, sizes="sizes/bias.toml", reference="sizes/bias.reference.toml"):
    return netlist.build("bias", "xschem/bias.sch", sizes, tmp_path / "bias.spice",
                         reference_path=reference).read_text()


def bias_cards(text):
    return {card[0]: card for card in (line.split() for line in text.splitlines() if line.startswith("X"))}


def fields(card):
    return dict(word.split("=") for word in card if "=" in word)


def test_bias_takes_the_replica_and_its_resistor_from_the_reference(tmp_path):
    text = bias_built(tmp_path)
    assert text.splitlines()[1] == ".subckt bias ib1 ib2 ib3 ifs vmid vdd vss"
    assert " m=" not in text.lower()
    cards = bias_cards(text)
    m1, m2, r = fields(cards["XM1"]), fields(cards["XM2"]), fields(cards["XR"])
    assert (m1["W"], m1["L"], m1["nf"]) == ("8.8", "2", "2")
    # m2 is four of m1 in fingers of m1's width, not the optimiser's seven of its own
    assert (m2["W"], m2["L"], m2["nf"]) == ("35.2", "2", "8")
    assert (r["W"], r["L"]) == ("1.41", "12.295")
    assert cards["XM2"][1:5] == ["nd2", "g", "rs", "vss"]


def test_bias_units_like_r1_take_r1_from_the_loop_file(tmp_path):
    cards = bias_cards(bias_built(tmp_path))
    units = [name for name in cards if name.startswith(("XRD", "XRV", "XRF"))]
    assert len(units) == 22
    assert {(fields(cards[name])["W"], fields(cards[name])["L"]) for name in units} == {("1.41", "67.665")}


def test_bias_refuses_a_reference_device_in_its_own_sizes(tmp_path):
    sizes = tmp_path / "bias.toml"
    sizes.write_text(open("sizes/bias.toml").read() + "\n[m1]\nw = 8.8\nl = 2\nnf = 2\n")
    with pytest.raises(BuildError, match="belong in"):
        bias_built(tmp_path, sizes)
    assert not (tmp_path / "bias.spice").exists()


@pytest.mark.parametrize("old, new, message", [
    ("ratio = 4", "ratio = 2.5", "not a whole number"),
    ("ratio = 4", "ratio = 0", "not a whole number"),
    ("[r]", "[resistor]", r"no \[r\]"),
])
def test_bias_refuses_a_garbled_reference(tmp_path, old, new, message):
    reference = tmp_path / "reference.toml"
    reference.write_text(open("sizes/bias.reference.toml").read().replace(old, new))
    with pytest.raises(BuildError, match=message):
        bias_built(tmp_path, reference=reference)


def test_bias_fails_without_its_reference(tmp_path):
    with pytest.raises(BuildError, match="no reference sizes file"):
        bias_built(tmp_path, reference=tmp_path / "none.toml")
