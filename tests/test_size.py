import filecmp
import shutil
import tomllib
from pathlib import Path

from hyaline_loop import cli
from hyaline_loop.blocks import record
from hyaline_loop.optimise import output

COMMITTED = ("ota.toml", "ota.record.toml")


def committed_copy(tmp_path):
    folder = tmp_path / "sizes"
    folder.mkdir()
    for name in COMMITTED:
        shutil.copy(Path("sizes") / name, folder / name)
    return folder


def unchanged(folder):
    return all(filecmp.cmp(Path("sizes") / name, folder / name, shallow=False) for name in COMMITTED) and not (
        folder / output.REFERENCE).exists()


def test_a_missing_or_garbled_loop_file_or_table_fails_and_leaves_the_sizes(tmp_path, capsys):
    folder = committed_copy(tmp_path)
    garbled = tmp_path / "garbled.loop.toml"
    garbled.write_text("[values]\nr1 = \n")
    empty = tmp_path / "tables"
    empty.mkdir()
    for arguments in (["--loop", str(tmp_path / "none.loop.toml")], ["--loop", str(garbled)],
                      ["--tables", str(empty)]):
        assert cli.main(["size", *arguments, "--folder", str(folder), "--trials", "2", "--quiet", "-j", "1"]) == 1
        assert "error:" in capsys.readouterr().err
        assert unchanged(folder)


def test_a_study_that_meets_no_limit_writes_nothing(tmp_path, capsys):
    folder = committed_copy(tmp_path)
    assert cli.main(["size", "--folder", str(folder), "--trials", "2", "--quiet", "-j", "1"]) == 1
    assert "no trial of 2 met every limit" in capsys.readouterr().err
    assert unchanged(folder)


def test_a_new_record_keeps_the_predicted_sections_of_the_same_sizes_only(tmp_path):
    earlier = tmp_path / "ota.record.toml"
    earlier.write_text('# written by hyaline-loop size --seed 1 --trials 2; note\ncell = "ota"\nsizes = "s"\n'
                       'sizes_digest = "abc"\n\n[iq_ua]\nsupply_v = 2.7\ntt = 1.0\n\n[study]\nseed = 1\n\n'
                       '[[point]]\ncorner = "tt"\n')
    kept = record.kept_study(earlier, "abc")
    assert kept[2:] == ["[study]", "seed = 1", "", "[[point]]", 'corner = "tt"']
    assert "hyaline-loop size --seed 1 --trials 2" in kept[1]
    assert record.kept_study(earlier, "other") == []
    assert record.kept_study(tmp_path / "none.toml", "abc") == []
    earlier.write_text("[iq_ua\n")
    assert record.kept_study(earlier, "abc") == []


def test_the_record_says_where_its_currents_come_from():
    points = [{"corner": "tt", "vdd": 2.7, "ibias_a": 2e-6, "supply_a": 5e-5, "iq_a": 8e-6, "gain_low_db": 80.0,
               "gain_high_db": 81.0, "gbw_rc_ratio": 1.0, "gbw_read_hz": 1.2e7, "rc": 1.0, "pm_int1_deg": 70.0,
               "pm_int2_deg": 68.0, "pm_follower_deg": 62.0, "slew_v_per_s": 5e6, "slew_needed_v_per_s": 3e6,
               "excursion_v": 0.01, "edge_v": 0.015, "linear_v": 0.04, "noise_v": 20e-6, "headroom_v": 0.1}]
    simulated = output.record_text(points, "abc", "sizes/ota.toml", "size", {"seed": 1}, {"tt": 7.0})
    predicted = output.record_text(points, "abc", "sizes/ota.toml", "size", {"seed": 1}, {"tt": 8.0}, False)
    assert "of the schematic" in simulated.splitlines()[0] and "not simulated" in predicted.splitlines()[0]
    table = tomllib.loads(simulated)
    assert table["iq_ua"]["tt"] == 7.0 and table["point"][0]["iq_ua"] == 8.0
