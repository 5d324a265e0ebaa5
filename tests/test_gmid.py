import pickle
import tomllib

import numpy as np
import pytest

from hyaline_loop.files import BuildError
from hyaline_loop.gmid import command, lookup, mismatch, sweep

OFF_GRID = command.OFF_GRID


def square_law(lengths=(0.5, 1.0, 2.0, 4.0, 8.0)):
    """A synthetic table: id = 50 uA/V^2 W/L (vgs - vt)^2 above vt, with gm, caps going as L."""
    vgs = np.round(np.arange(0, 3.61, 0.02), 6)
    vds = np.array([0.1, 1.0, 3.6])
    vsb = np.array([0.0, 0.5, 1.0, 1.5])
    length, gate = np.meshgrid(np.array(lengths), vgs, indexing="ij")
    shape = (len(lengths), len(vgs), len(vds), len(vsb))
    vt = 0.8 + 0.1 * np.sqrt(vsb)
    overdrive = np.maximum(gate[..., None, None] - vt[None, None, None, :], 0) + 0.01 * np.ones(shape)
    current = 50e-6 * 5 / length[..., None, None] * overdrive ** 2
    data = {"L": np.array(lengths), "VGS": vgs, "VDS": vds, "VSB": vsb, "W": 5.0,
            "ID": current, "GM": 2 * current / overdrive, "GDS": 0.02 * current / length[..., None, None],
            "GMB": 0.2 * 2 * current / overdrive, "CGG": 3e-15 * 5 * length[..., None, None] * np.ones(shape),
            "CGD": 0.3e-15 * 5 * np.ones(shape), "CDD": 1e-15 * 5 * np.ones(shape),
            "VT": np.broadcast_to(vt, shape).copy(), "VDSAT": overdrive}
    return lookup.Table(data, "square law"), data


def test_square_law_lookup_by_hand():
    table, _ = square_law()
    # between the grid lengths 2 and 4, and between VSB 0.5 and 1.0
    current = table.look_up("ID_W", L=3.0, VDS=1.0, VSB=0.5, VGS=1.5)
    assert current == pytest.approx(50e-6 / 3.0 * (1.5 - 0.8 - 0.1 * np.sqrt(0.5) + 0.01) ** 2, rel=1e-9)
    # at gm/id = 2 / overdrive, the overdrive is 0.2 V
    vgs = table.look_up("VGS", L=2.0, VDS=1.0, VSB=0.0, GM_ID=10.0)
    assert vgs == pytest.approx(0.8 + 0.2 - 0.01, abs=2e-3)
    assert table.look_up("FT", L=2.0, VDS=1.0, VSB=0.0, GM_ID=10.0) == pytest.approx(
        10.0 * table.look_up("ID_W", L=2.0, VDS=1.0, VSB=0.0, GM_ID=10.0) / (2 * np.pi * 3e-15 * 2.0), rel=5e-3)


@pytest.mark.parametrize("point, says", [
    ({"L": 0.49}, "L = 0.49 lies outside"), ({"L": 8.01}, "L = 8.01 lies outside"),
    ({"VDS": 0.09}, "VDS = 0.09 lies outside"), ({"VDS": 3.61}, "VDS = 3.61 lies outside"),
    ({"VSB": -0.01}, "VSB = -0.01 lies outside"), ({"VSB": 1.51}, "VSB = 1.51 lies outside"),
    ({"VGS": 3.61}, "VGS = 3.61 lies outside"), ({"VGS": -0.01}, "VGS = -0.01 lies outside"),
])
def test_lookup_just_outside_the_grid_fails(point, says):
    table, _ = square_law()
    asked = {"L": 1.0, "VDS": 1.0, "VSB": 0.0, "VGS": 1.2, **point}
    with pytest.raises(ValueError, match=says):
        table.look_up("ID_W", **asked)
    # the same point just inside passes
    table.look_up("ID_W", L=0.5, VDS=3.6, VSB=1.5, VGS=3.6)


def test_gm_id_outside_the_curve_fails():
    table, _ = square_law()
    # below threshold the synthetic overdrive stays at 10 mV, so gm/id reaches 200 and no further
    highest = table.look_up("GM_ID", L=1.0, VDS=1.0, VSB=0.0, VGS=0.5)
    assert highest == pytest.approx(200.0)
    table.look_up("ID_W", L=1.0, VDS=1.0, VSB=0.0, GM_ID=highest * 0.99)
    with pytest.raises(ValueError, match="gm/id = .* lies outside"):
        table.look_up("ID_W", L=1.0, VDS=1.0, VSB=0.0, GM_ID=highest * 1.01)
    lowest = table.look_up("GM_ID", L=1.0, VDS=1.0, VSB=0.0, VGS=3.6)
    with pytest.raises(ValueError, match="gm/id = .* lies outside"):
        table.look_up("ID_W", L=1.0, VDS=1.0, VSB=0.0, GM_ID=lowest * 0.99)
    with pytest.raises(ValueError, match="exactly one"):
        table.look_up("ID_W", L=1.0, VDS=1.0, VSB=0.0, VGS=1.0, GM_ID=10.0)
    with pytest.raises(ValueError, match="no quantity"):
        table.look_up("GM_W", L=1.0, VDS=1.0, VSB=0.0, VGS=1.0)


@pytest.mark.parametrize("change, says", [
    (lambda data: data.pop("GM"), "not a gm/id table"),
    (lambda data: data.update(ID=data["ID"][:, :-1]), "ID is not a"),
    (lambda data: data.update(VSB=data["VSB"][::-1]), "VSB is not a rising list"),
    (lambda data: data["CGG"].__setitem__((0, 0, 0, 0), np.nan), "CGG is not a"),
    (lambda data: data.update(W=0.0), "width"),
])
def test_garbled_table_fails(change, says):
    _, data = square_law()
    change(data)
    with pytest.raises(ValueError, match=says):
        lookup.Table(data)


def test_missing_or_unreadable_table_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read the gm/id table"):
        lookup.load("nfet", "tt", 27, tmp_path)
    (tmp_path / "nfet_tt_27.pkl").write_bytes(b"not a pickle")
    with pytest.raises(ValueError, match="not a gm/id table"):
        lookup.load("nfet", "tt", 27, tmp_path)
    (tmp_path / "nfet_tt_27.pkl").write_bytes(pickle.dumps([1, 2, 3]))
    with pytest.raises(ValueError, match="not a gm/id table"):
        lookup.load("nfet", "tt", 27, tmp_path)
    with pytest.raises(ValueError, match="no table at tt, 85 C"):
        lookup.load("nfet", "tt", 85, tmp_path)
    with pytest.raises(ValueError, match="no corner 'typical'"):
        lookup.corner("nfet", "typical", tmp_path)


def test_a_kit_that_does_not_exist_fails(tmp_path):
    with pytest.raises(BuildError, match="no kit nokit"):
        sweep.build("nokit", root=tmp_path)
    assert not list(tmp_path.glob("*.pkl"))


@pytest.mark.parametrize("device", ["nfet", "pfet"])
@pytest.mark.parametrize("process, temp", command.COMPARED)
def test_table_against_a_direct_operating_point(device, process, temp, tmp_path):
    length, vgs, vds, vsb = OFF_GRID[device]
    table = lookup.load(device, process, temp)
    current, ratio = command.direct(device, process, temp, length, vgs, vds, vsb, tmp_path)
    assert table.look_up("ID_W", L=length, VDS=vds, VSB=vsb, VGS=vgs) == pytest.approx(current, rel=0.02)
    assert table.look_up("GM_ID", L=length, VDS=vds, VSB=vsb, VGS=vgs) == pytest.approx(ratio, rel=0.02)
    # the other device at the same point is far off
    other = lookup.load("pfet" if device == "nfet" else "nfet", process, temp)
    assert abs(other.look_up("ID_W", L=length, VDS=vds, VSB=vsb, VGS=vgs) / current - 1) > 0.3


def test_pygmid_reads_the_same_table():
    import pygmid
    ours = lookup.load("nfet", "tt", 27)
    theirs = pygmid.Lookup(str(lookup.path("nfet", "tt", 27)))
    for name in ("ID_W", "GM_ID", "CGG_W"):
        assert float(theirs.look_up(name, L=2.0, VGS=1.2, VDS=0.9, VSB=0.5)) == pytest.approx(
            ours.look_up(name, L=2.0, VDS=0.9, VSB=0.5, VGS=1.2), rel=1e-9)


def test_mismatch_coefficients_by_hand():
    generator = np.random.default_rng(3)
    # 400 samples of a 5 by 1 um device whose threshold alone varies by 10 mV
    shift = generator.normal(0, 0.010, 400)
    gm_id = 8.0
    current = 1e-4 * (1 - gm_id * shift)
    values = np.stack([0.8 + shift, current, gm_id * current], axis=1)[None]
    found, = mismatch.coefficients(values, areas=((5.0, 1.0),))
    assert found["avt_mv_um"] == pytest.approx(np.sqrt(2) * 10 * np.sqrt(5), rel=0.1)
    assert found["abeta_pct_um"] < 0.1 * found["avt_mv_um"]
    # a current factor that varies by 1% on top
    scaled = values.copy()
    scaled[0, :, 1] *= 1 + generator.normal(0, 0.01, 400)
    found, = mismatch.coefficients(scaled, areas=((5.0, 1.0),))
    assert found["abeta_pct_um"] == pytest.approx(np.sqrt(2) * 1.0 * np.sqrt(5), rel=0.15)
    with pytest.raises(BuildError, match="three or more samples"):
        mismatch.coefficients(values[:, :2], areas=((5.0, 1.0),))


def test_mismatch_printout_lacking_a_sample_fails():
    text = "@m.x0_0.msky130_fd_pr__nfet_g5v0d10v5[vth] = 8.1e-01\n"
    with pytest.raises(BuildError, match="printed no"):
        mismatch.parse(text, "nfet")


def test_built_mismatch_against_the_kits_parameters():
    # the kit's single-device threshold sigma is 8.2 mV um (nfet) and 12 mV um (pfet), with no current-factor term
    found = tomllib.loads(open(sweep.FOLDER / "mismatch.toml").read())
    assert found["nfet"]["avt_mv_um"] == pytest.approx(np.sqrt(2) * 8.2, rel=0.35)
    assert found["pfet"]["avt_mv_um"] == pytest.approx(np.sqrt(2) * 12.0, rel=0.35)
    for device in ("nfet", "pfet"):
        assert found[device]["abeta_pct_um"] < 1.0
        assert [area["samples"] for area in found[device]["area"]] == [mismatch.SAMPLES] * len(mismatch.AREAS)


def test_command_fails_on_a_missing_table_and_a_missing_kit(tmp_path, capsys, monkeypatch):
    from hyaline_loop import cli
    monkeypatch.setattr(lookup, "FOLDER", tmp_path)
    assert cli.main(["gmid", "nfet", "--corner", "tt"]) == 1
    assert "cannot read the gm/id table" in capsys.readouterr().err
    assert cli.main(["gmid", "nfet", "--corner", "hot"]) == 1
    assert "no corner 'hot'" in capsys.readouterr().err
    assert cli.main(["gmid", "--tables", "--kit", "nokit"]) == 1
    assert "no kit nokit" in capsys.readouterr().err


def test_command_prints_a_table_and_draws_its_plots(tmp_path, capsys, monkeypatch):
    from hyaline_loop import cli
    from hyaline_loop.gmid import command as gmid_command
    monkeypatch.setattr(gmid_command, "PLOTS", tmp_path)
    assert cli.main(["gmid", "pfet", "--corner", "ss_cold", "--length", "2", "--vsb", "0.5"]) == 0
    printed = capsys.readouterr().out
    row = next(line.split() for line in printed.splitlines() if line.split()[:1] == ["10"])
    table = lookup.corner("pfet", "ss_cold")
    assert float(row[1]) == pytest.approx(table.look_up("VGS", L=2, VDS=1.35, VSB=0.5, GM_ID=10), abs=1e-3)
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        f"pfet_ss_cold_l2_vds1.35_vsb0.5_{name}.png" for name in ("ft", "gm_gds", "id_w")]
