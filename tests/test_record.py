import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from hyaline_loop.blocks import design, record
from hyaline_loop.files import BuildError

LIMITS = "signoff/ctdsm.limits.toml"
LOOP = "sizes/ctdsm.loop.toml"
RECORD = """# written by python3 -m hyaline_loop.cli record ota
cell = "ota"
sizes = "sizes/ota.toml"
sizes_digest = "0123"

[iq_ua]
supply_v = 2.7
tt = 13.78
tt_cold = 13.26
tt_hot = 14.28
ss_cold = 13.06
ss_hot = 14.4
ff_cold = 13.22
ff_hot = 14.19
"""
WRITTEN = {"tt": 10.0, "ss_hot": 20.0}


def test_record_holds_against_the_schematic():
    written = record.read("sizes/ota.record.toml")["iq_ua"]
    measured = record.schematic_currents("ota", "sizes/ota.toml", "benches/iq.sp", LIMITS)
    distance, corner = record.disagreement(written, measured)
    assert distance <= 0.02, f"{corner}: {measured[corner]:.3f} uA on the schematic against {written[corner]:.3f} uA"


def test_record_belongs_to_the_sizes():
    assert record.stale("sizes/ota.record.toml", "sizes/ota.toml") is None


def copy_of_sizes(tmp_path, patch=None):
    (tmp_path / "sizes").mkdir()
    shutil.copy("sizes/ota.toml", tmp_path / "sizes")
    shutil.copy("sizes/ota.record.toml", tmp_path / "sizes")
    shutil.copy(LOOP, tmp_path / "sizes")
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(Path(patch).resolve())], check=True)
    return tmp_path / "sizes/ota.toml", tmp_path / "sizes/ota.record.toml"


def test_changed_sizes_make_the_record_stale(tmp_path):
    sizes, written = copy_of_sizes(tmp_path, "tests/faults/output_nmos_quartered.patch")
    assert "other sizes" in record.stale(written, sizes)


def test_a_comment_in_the_sizes_does_not_count(tmp_path):
    sizes, written = copy_of_sizes(tmp_path)
    sizes.write_text("# hand calculation\n" + sizes.read_text())
    assert record.stale(written, sizes) is None


def test_design_file_is_the_same_under_the_quartered_output_nmos(tmp_path, monkeypatch):
    limits = Path(LIMITS).resolve()
    made = {}
    for name, patch in (("design", None), ("faulted", "tests/faults/output_nmos_quartered.patch")):
        folder = tmp_path / name
        folder.mkdir()
        copy_of_sizes(folder, patch)
        monkeypatch.chdir(folder)
        made[name] = design.build("sizes/ota.toml", "sizes/ota.record.toml", LOOP, limits, "design.spice").read_bytes()
        monkeypatch.undo()
    assert (tmp_path / "faulted/sizes/ota.toml").read_text() != (tmp_path / "design/sizes/ota.toml").read_text()
    assert made["faulted"] == made["design"]


def test_design_file_copies_the_record(tmp_path):
    sizes, written = copy_of_sizes(tmp_path)
    written.write_text(RECORD)
    values = design.read(design.build(sizes, written, tmp_path / LOOP, LIMITS, tmp_path / "design.spice"))
    assert values["iq_ss_hot_ua"] == 14.4 and values["iq_tt_ua"] == 13.78
    with open(sizes, "rb") as handle:
        assert values["ibias_ota"] == pytest.approx(tomllib.load(handle)["bias"]["ibias_ua"] * 1e-6)


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("ss_hot = 14.4\n", ""), "no quiescent current at ss_hot"),
    (RECORD + "ss_warm = 14\n", "ss_warm is no corner"),
    (RECORD.replace("tt = 13.78", "tt = -13.78"), "not a positive current"),
    (RECORD.replace("tt = 13.78", "tt = true"), "not a positive current"),
    (RECORD.replace("tt = 13.78", "tt = nan"), "not a positive current"),
    (RECORD.replace("supply_v = 2.7", "supply_v = 3.6"), "at 2.7 V"),
    (RECORD.replace('sizes_digest = "0123"\n', ""), "no sizes_digest"),
    (RECORD.replace("[iq_ua]", "[iq_ua"), "ota.record.toml: Expected"),
])
def test_design_build_fails_on_a_garbled_record_and_leaves_nothing(tmp_path, text, message):
    sizes, written = copy_of_sizes(tmp_path)
    written.write_text(text)
    with pytest.raises(BuildError, match=message):
        design.build(sizes, written, tmp_path / LOOP, LIMITS, tmp_path / "design.spice")
    assert not (tmp_path / "design.spice").exists() and not (tmp_path / "design.partial").exists()


def test_design_build_fails_without_a_record(tmp_path):
    sizes, written = copy_of_sizes(tmp_path)
    written.unlink()
    with pytest.raises(BuildError, match="no sizing record"):
        design.build(sizes, written, tmp_path / LOOP, LIMITS, tmp_path / "design.spice")


@pytest.mark.parametrize("measured, distance, corner", [
    ({"tt": 10.21, "ss_hot": 20.1}, 0.021, "tt"),
    ({"tt": 10.1, "ss_hot": 19.58}, 0.021, "ss_hot"),
    ({"tt": 9.79, "ss_hot": 20.0}, 0.021, "tt"),
    ({"tt": 10.51, "ss_hot": 20.2}, 0.051, "tt"),
    ({"tt": 10.1, "ss_hot": 18.98}, 0.051, "ss_hot"),
])
def test_disagreement_is_the_worst_corner_in_either_order(measured, distance, corner):
    found = record.disagreement(WRITTEN, measured)
    assert found[0] == pytest.approx(distance) and found[1] == corner


def test_disagreement_needs_the_same_corners():
    with pytest.raises(BuildError, match="corners differ"):
        record.disagreement(WRITTEN, {"tt": 10.0})


def test_bias_comes_from_the_sizes_file(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("[bias]\nibias_ua = 2\n")
    assert record.bias(sizes) == {"ibias_ota": pytest.approx(2e-6)}
    for text in ("[bias]\nibias_ua = 0\n", "[bias]\nibias_ua = true\n", "[bias]\n", "[bias\n"):
        sizes.write_text(text)
        with pytest.raises(BuildError):
            record.bias(sizes)
    with pytest.raises(BuildError, match="no such sizes file"):
        record.bias(tmp_path / "none.toml")


def test_written_record_reads_back_with_the_digest_of_its_sizes(tmp_path, monkeypatch):
    sizes, _ = copy_of_sizes(tmp_path)
    measured = {"tt": 13.78, "ss_hot": 14.4}
    monkeypatch.setattr(record, "schematic_currents", lambda *arguments: measured)
    written = record.write("ota", sizes, "benches/iq.sp", LIMITS, tmp_path / "out.record.toml")
    assert written.read_text().startswith(f"# written by {record.COMMAND} ota")
    assert record.read(written)["iq_ua"] == measured
    assert record.stale(written, sizes) is None


def test_iq_deck_needs_the_include_it_replaces(tmp_path):
    bench = tmp_path / "iq.sp"
    bench.write_text(open("benches/iq.sp").read().replace(".include $ROOT/build/netlist/design.spice\n", ""))
    corner = {"name": "tt", "process": "tt", "temp": 27}
    with pytest.raises(BuildError, match="no include of the design parameter file"):
        record.iq_deck(bench, "build/netlist/ota.spice", {"ibias_ota": 2e-6}, corner)
