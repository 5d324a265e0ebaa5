import pytest

from hyaline_loop.benches import startup
from hyaline_loop.files import BuildError

FINAL = (3.5e-6, 3.5e-6, 3.5e-6, 8.1e-6)
LOG = "startup_ramp 1u startup_1u\nstartup_ramp 100u startup_100u\n"


def write_wave(path, rows):
    lines = [" time i(vm1) i(vm2) i(vm3) i(vmf)"]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def settled_at(ramp, settle, factor=1.05, stop=None, final=FINAL):
    """A wave that rises with the ramp, stands at factor times final until settle, then at final."""
    stop = stop or ramp + 60e-6
    rows = []
    step = ramp / 10
    time = 0.0
    while time < stop - 1e-12:
        time = min(time + step, stop)
        if time <= ramp:
            rows.append([time] + [value * time / ramp for value in final])
        elif time < settle:
            rows.append([time] + [value * factor for value in final])
        else:
            rows.append([time] + list(final))
        step = min(step * 1.5, 0.5e-6)
    return rows


def run(tmp_path, fast, slow, log=LOG):
    (tmp_path / "run.log").write_text(log)
    write_wave(tmp_path / "startup_1u", fast)
    write_wave(tmp_path / "startup_100u", slow)
    return startup.figures(log, tmp_path)


@pytest.mark.parametrize("factor, outside", [(1.0101, True), (1.0099, False), (0.9899, True), (0.9901, False)])
def test_band_turns_at_one_percent_on_both_sides(tmp_path, factor, outside):
    rows = settled_at(1e-6, 15e-6, factor)
    seconds, idle = startup.settling(rows, 1e-6)
    assert idle == []
    if outside:
        assert 14e-6 <= seconds <= 15e-6
    else:
        assert seconds < 0.5e-6


def test_the_worst_ramp_is_the_figure_in_both_orders(tmp_path):
    found = run(tmp_path, settled_at(1e-6, 21e-6), settled_at(100e-6, 110e-6))
    assert found["startup_fast_us"] == pytest.approx(20, abs=0.6)
    assert found["startup_slow_us"] == pytest.approx(10, abs=0.6)
    assert found["startup_us"] == found["startup_fast_us"]
    found = run(tmp_path, settled_at(1e-6, 6e-6), settled_at(100e-6, 121e-6))
    assert found["startup_us"] == found["startup_slow_us"] == pytest.approx(21, abs=0.6)


def test_a_current_that_ends_below_the_floor_never_started(tmp_path, capsys):
    idle = (3.5e-6, 3.5e-6, 0.09e-6, 8.1e-6)
    found = run(tmp_path, settled_at(1e-6, 2e-6, final=idle), settled_at(100e-6, 101e-6))
    assert found["startup_fast_us"] == pytest.approx(60)
    assert found["startup_us"] == pytest.approx(60)
    started = (3.5e-6, 3.5e-6, 0.11e-6, 8.1e-6)
    assert run(tmp_path, settled_at(1e-6, 2e-6, final=started), settled_at(100e-6, 101e-6))["startup_us"] < 2


def test_currents_stuck_at_zero_are_not_settled(tmp_path):
    zero = (1e-13, 1e-13, 1e-13, 1e-13)
    assert run(tmp_path, settled_at(1e-6, 2e-6, final=zero), settled_at(100e-6, 101e-6))["startup_us"] >= 59


@pytest.mark.parametrize("log, message", [
    ("startup_ramp 1u startup_1u\n", "lacks startup_ramp 100u"),
    (LOG + "startup_ramp 1u again\n", "two lines"),
    ("startup_ramp 10u startup_10u\n" + LOG, "can't read"),
    ("startup_ramp 1u\n", "can't read"),
])
def test_garbled_or_missing_ramps_fail(tmp_path, log, message):
    with pytest.raises(BuildError, match=message):
        run(tmp_path, settled_at(1e-6, 2e-6), settled_at(100e-6, 101e-6), log)


def test_garbled_or_missing_data_fail(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    write_wave(tmp_path / "startup_1u", settled_at(1e-6, 2e-6))
    with pytest.raises(BuildError, match="no such data file"):
        startup.figures(LOG, tmp_path)
    (tmp_path / "startup_100u").write_text(" time i(vm1) i(vm2) i(vm3) i(vmf)\n 1e-6 1 2 3\n 2e-6 1 2 3 4\n")
    with pytest.raises(BuildError, match="can't read"):
        startup.figures(LOG, tmp_path)
    (tmp_path / "startup_100u").write_text(" time i(vm1) i(vm2) i(vm3) i(vmf)\n 2e-6 1 2 3 4\n 1e-6 1 2 3 4\n")
    with pytest.raises(BuildError, match="do not rise"):
        startup.figures(LOG, tmp_path)
    (tmp_path / "startup_100u").write_text(" time i(vm1) i(vm2) i(vm3) i(vmf)\n 2e-6 1 2 3 nan\n 3e-6 1 2 3 4\n")
    with pytest.raises(BuildError, match="can't read"):
        startup.figures(LOG, tmp_path)


def test_post_fails_without_a_log(tmp_path, capsys):
    assert startup.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "no such log" in capsys.readouterr().err
    assert startup.main({}) == 1
