import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hyaline_loop.blocks import netlist
from hyaline_loop.files import BuildError
from hyaline_loop.layout import cells, tech
from hyaline_loop.layout.guard_ring_check import check

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["inp", "inm", "out", "ibias", "vdd", "vddo", "vss"]


def drawn(tmp_path_factory, cell):
    folder = tmp_path_factory.mktemp(cell)
    spice = netlist.build(cell, ROOT / f"xschem/{cell}.sch", ROOT / f"sizes/{cell}.toml", folder / f"{cell}.spice")
    return cells.build(cell, spice, folder / "gds" / f"{cell}.gds")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return drawn(tmp_path_factory, "ota")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BuildError, match="no such netlist"):
        cells.build("ota", tmp_path / "absent.spice", tmp_path / "gds" / "ota.gds")
    assert not list(tmp_path.rglob("*.gds*"))


@pytest.mark.parametrize("text", [
    ".subckt ota inp inm out ibias vdd vddo vss\nXMB0 ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 "
    "L=four W=10 nf=2\n.ends\n",
    ".subckt ota inp inm out ibias vdd vddo vss\nXMB0 ibias ibias vdd sky130_fd_pr__pfet_g5v0d10v5 "
    "L=4 W=10 nf=2\n.ends\n",
    ".subckt ota inp inm out ibias vdd vddo vss\nXMB0 ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 "
    "L=4 W=10 nf=2 m=2\n.ends\n",
    "* no subcircuit here\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "ota.spice"
    path.write_text(text)
    with pytest.raises(BuildError):
        cells.build("ota", path, tmp_path / "gds" / "ota.gds")
    assert not list(tmp_path.rglob("*.gds*"))


def test_every_port_is_labelled_on_metal(built):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.cell("ota")
    found = set()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype != tech.LABEL_DATATYPE:
            continue
        metal = layout.find_layer(info.layer, 20)
        if metal is None:
            continue
        drawn = db.Region(top.shapes(metal))
        for shape in top.shapes(layer).each():
            if shape.is_text():
                spot = db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
                if not (spot & drawn).is_empty():
                    found.add(shape.text_string)
    assert found >= set(PORTS)


def test_guard_ring_closed(built):
    passed, message = check(str(built), "ota")
    assert passed, message


def test_guard_ring_removed_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.cell("ota")
    ring = layout.cell("ota_guard_ring")
    for instance in list(top.each_inst()):
        if instance.cell_index == ring.cell_index():
            instance.delete()
    path = tmp_path / "no_ring.gds"
    layout.write(str(path))
    result = subprocess.run([sys.executable, "-m", "hyaline_loop.layout.guard_ring_check", str(path), "ota"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout.startswith("guard ring check failed")


def test_netlist_sizes_are_drawn(built):
    layout = db.Layout()
    layout.read(str(built))
    gates = db.Region()
    top = layout.cell("ota")
    for pair in (tech.DIFF, tech.POLY):
        region = db.Region(top.begin_shapes_rec(layout.find_layer(*pair)))
        gates = region if gates.is_empty() else gates & region
    _, elements = cells.read_netlist(built.parent.parent / "ota.spice", "ota")
    fingers = sum(element.nf for element in elements if element.model != cells.MIM)
    dummies = 2 * 2
    assert gates.merged().count() == fingers + dummies


@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    return drawn(tmp_path_factory, "comparator")


def metal_labels(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    found = set()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        metal = layout.find_layer(info.layer, 20) if info.datatype == tech.LABEL_DATATYPE else None
        if metal is None:
            continue
        drawn = db.Region(top.shapes(metal))
        for shape in top.shapes(layer).each():
            if shape.is_text() and not (db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
                                        & drawn).is_empty():
                found.add(shape.text_string)
    return found


def test_comparator_labels_its_ports_and_the_decision(comparator):
    assert metal_labels(comparator, "comparator") >= {"inp", "inm", "clk", "dout", "doutb", "vdd", "vss",
                                                      "decision"}


def test_comparator_guard_ring_closed(comparator):
    passed, message = check(str(comparator), "comparator")
    assert passed, message


def test_comparator_draws_every_finger_and_only_the_pairs_dummies(comparator):
    layout = db.Layout()
    layout.read(str(comparator))
    top = layout.cell("comparator")
    gates = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.DIFF))) & \
        db.Region(top.begin_shapes_rec(layout.find_layer(*tech.POLY)))
    _, elements = cells.read_netlist(comparator.parent.parent / "comparator.spice", "comparator")
    # 37 devices, the four of the two pairs in two fingers each, and a dummy at both ends of each pair
    assert sum(element.nf for element in elements) == 41
    assert gates.merged().count() == 41 + 2 * 2


def test_comparator_without_its_labelled_net_fails(tmp_path):
    spice = netlist.build("comparator", ROOT / "xschem/comparator.sch", ROOT / "sizes/comparator.toml",
                          tmp_path / "comparator.spice")
    spice.write_text(spice.read_text().replace(" decision ", " decided "))
    with pytest.raises(BuildError, match="decision connects to no device"):
        cells.build("comparator", spice, tmp_path / "gds" / "comparator.gds")


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    return drawn(tmp_path_factory, "bias")


def test_bias_labels_its_ports_and_rings_itself(bias):
    assert metal_labels(bias, "bias") >= {"ib1", "ib2", "ib3", "ifs", "vmid", "vdd", "vss"}
    passed, message = check(str(bias), "bias")
    assert passed, message


def test_bias_draws_its_resistors_in_arrays_with_dummies(bias):
    layout = db.Layout()
    layout.read(str(bias))
    names = {cell.name for cell in layout.each_cell()}
    assert {"bias_reference", "bias_divider", "bias_vcm", "bias_m1_m2"} <= names
    strips = {name: db.Region(layout.cell(f"bias_{name}").begin_shapes_rec(layout.layer(66, 13))).count()
              for name in ("reference", "divider", "vcm")}
    # each array's units and a dummy at both ends
    assert strips == {"reference": 3, "divider": 16, "vcm": 10}


@pytest.mark.parametrize("old, new, message", [
    (".ends", "XRX vdd vmid vss sky130_fd_pr__res_xhigh_po W=1.41 L=10\n.ends", "in no array"),
    ("XRD5 d5 d4 vss", "XRD5 d5 d3 vss", "not one chain"),
])
def test_a_resistor_the_plan_cannot_draw_fails(tmp_path, old, new, message):
    text = netlist.build("bias", ROOT / "xschem/bias.sch", ROOT / "sizes/bias.toml", tmp_path / "built.spice").read_text()
    path = tmp_path / "bias.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(BuildError, match=message):
        cells.build("bias", path, tmp_path / "gds" / "bias.gds")
    assert not (tmp_path / "gds" / "bias.gds").exists()
