import subprocess
import sys

import klayout.db as db

from hyaline_loop.layout import tech
from hyaline_loop.layout.guard_ring_check import check, main
from hyaline_loop.layout.primitives import device, guard_ring


def _layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def _with_device(layout, top):
    nfet = device(layout, "nfet", "nfet", 2, 0.5, 2)
    top.insert(db.CellInstArray(nfet.cell.cell_index(), db.Trans()))
    return nfet.bbox.enlarged(1.0, 1.0)


def _write(layout, folder):
    path = folder / "cell.gds"
    layout.write(str(path))
    return str(path)


def test_closed_ring_passes(tmp_path):
    layout = _layout()
    top = layout.create_cell("top")
    ring = guard_ring(layout, "ring", _with_device(layout, top), "p")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    passed, message = check(_write(layout, tmp_path), "top")
    assert passed, message


def test_ring_with_one_gap_fails(tmp_path):
    layout = _layout()
    top = layout.create_cell("top")
    ring = guard_ring(layout, "ring", _with_device(layout, top), "p")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))

    # cut the tap of the top side only, contacts and metal stay
    side = ring.pins["ring"][1].box
    gap = db.Box(round(side.center().x / tech.DBU) - 150, round(side.bottom / tech.DBU),
                 round(side.center().x / tech.DBU) + 150, round(side.top / tech.DBU))
    tap = ring.cell.shapes(layout.layer(*tech.TAP))
    kept = db.Region(tap) - db.Region(gap)
    tap.clear()
    tap.insert(kept)
    passed, message = check(_write(layout, tmp_path), "top")
    assert not passed
    assert "no closed tap ring" in message


def _unringed(folder):
    layout = _layout()
    _with_device(layout, layout.create_cell("top"))
    return _write(layout, folder)


def test_missing_ring_fails(tmp_path):
    passed, message = check(_unringed(tmp_path), "top")
    assert not passed
    assert "no closed tap ring" in message


def test_device_outside_ring_fails(tmp_path):
    layout = _layout()
    top = layout.create_cell("top")
    box = _with_device(layout, top)
    ring = guard_ring(layout, "ring", box, "p")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    stray = device(layout, "stray", "nfet", 2, 0.5, 2)
    top.insert(db.DCellInstArray(stray.cell.cell_index(), db.DTrans(box.right + 5.0, 0.0)))
    passed, message = check(_write(layout, tmp_path), "top")
    assert not passed
    assert "2 of 4 transistors" in message


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds"), "top"]) == 1
    assert capsys.readouterr().out.count("\n") == 1


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert main([str(path), "top"]) == 1
    output = capsys.readouterr().out
    assert output.startswith("guard ring check failed")
    assert output.count("\n") == 1


def test_missing_cell_fails(tmp_path):
    passed, message = check(_unringed(tmp_path), "other")
    assert not passed
    assert "no cell other" in message


def test_exit_code_from_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "hyaline_loop.layout.guard_ring_check",
                             str(tmp_path / "absent.gds"), "top"], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout.startswith("guard ring check failed")


def test_ring_without_contacts_on_one_side_fails(tmp_path):
    layout = _layout()
    top = layout.create_cell("top")
    ring = guard_ring(layout, "ring", _with_device(layout, top), "p")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    side = ring.pins["ring"][2].box
    left = db.Box(round(side.left / tech.DBU), round(side.bottom / tech.DBU),
                  round(side.right / tech.DBU), round(side.top / tech.DBU))
    licon = ring.cell.shapes(layout.layer(*tech.LICON))
    kept = db.Region(licon) - db.Region(left)
    licon.clear()
    licon.insert(kept)
    passed, message = check(_write(layout, tmp_path), "top")
    assert not passed
