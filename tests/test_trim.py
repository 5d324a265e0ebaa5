import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hyaline_loop.files import BuildError
from hyaline_loop.loop import command, loopfile, span, trim

ROOT = Path(__file__).resolve().parents[1]
LOOP_FILE = ROOT / "sizes/ctdsm.loop.toml"
UNSTABLE = ROOT / "tests/cases/reset_unstable.patch"


@pytest.fixture(scope="module")
def table():
    return loopfile.read(LOOP_FILE)


# the bank and the code

def test_codes_run_from_k_low_to_k_high_in_equal_steps():
    assert trim.k(0) == pytest.approx(0.645)
    assert trim.k(15) == pytest.approx(1.69)
    assert trim.k(8) == pytest.approx(1.2023, abs=1e-4)
    assert np.diff([trim.k(code) for code in range(16)]) == pytest.approx([0.069667] * 15, abs=1e-6)


@pytest.mark.parametrize("code", [-1, 16, 1.0, True])
def test_a_code_outside_the_range_is_refused(code):
    with pytest.raises(ValueError):
        trim.k(code)


@pytest.mark.parametrize("code", range(1, 16))
def test_just_below_and_above_each_boundary_give_the_two_neighbouring_codes(code):
    edge = 1.05 / trim.k(code)
    assert trim.pick(edge * (1 - 1e-9)) == code
    assert trim.pick(edge * (1 + 1e-9)) == code - 1


def test_the_search_ends_at_the_largest_code_below_the_threshold():
    for rc in np.linspace(0.5, 1.7, 601):
        below = [code for code in range(16) if rc * trim.k(code) < 1.05]
        assert trim.pick(float(rc)) == (max(below) if below else 0), rc


def test_residual_at_untrimmed_rc_1p399_lies_inside_0p948_to_1p050():
    # finding R27's case: a search that rounds down leaves 0.9025 here
    assert trim.pick(1.399) == 1
    assert 0.948 <= trim.residual(1.399) <= 1.050


def test_residual_stays_within_0p948_and_1p050_over_the_untrimmed_span():
    least, greatest = trim.residual_range()
    assert least == pytest.approx(1.05 * trim.k(0) / trim.k(1))
    assert least >= 0.9475 and greatest <= 1.05
    grid = [trim.residual(float(rc)) for rc in np.linspace(0.59, 1.55, 4001)]
    assert least <= min(grid) and max(grid) <= greatest


def test_reset_code_spans_effective_rc_0p709_to_1p864():
    low, high = trim.reset_span()
    assert (low, high) == (pytest.approx(0.7094, abs=1e-4), pytest.approx(1.8636, abs=1e-4))
    assert trim.RESET_RC[0] <= low and trim.RESET_RC[-1] >= high


@pytest.mark.parametrize("rc", [0.0, -1.0, float("nan"), "1"])
def test_a_bad_rc_is_refused(rc):
    with pytest.raises(ValueError):
        trim.pick(rc)


def test_bank_adds_up_to_k_times_nominal_at_every_code():
    fixed, parts = trim.bank(10e-12)
    for code in range(16):
        assert trim.bank_value(fixed, parts, code) == pytest.approx(trim.k(code) * 10e-12, rel=1e-12)


def test_a_bank_without_four_parts_is_refused():
    fixed, parts = trim.bank(10e-12)
    with pytest.raises(ValueError):
        trim.bank_value(fixed, parts[:3], 3)


def test_loop_file_bank_is_that_of_its_capacitors(table):
    bank, values = table["trim"], table["values"]
    for name in ("c1", "c2"):
        fixed, parts = trim.bank(values[name])
        assert bank[f"{name}_fixed"] == pytest.approx(fixed, rel=1e-8)
        assert bank[f"{name}_parts"] == pytest.approx(parts, rel=1e-8)
    assert bank["code"] == [trim.pick(rc) for rc in bank["rc"]]
    assert bank["residual"] == pytest.approx([trim.residual(rc) for rc in bank["rc"]])


@pytest.mark.parametrize("old, new, message", [
    ("[trim]", "[trims]", r"no \[trim\] table"),
    ("c1_parts = [", "c1_part = [", "lacks c1_parts"),
    ("c1_parts = [", "c1_parts = [1e-12, ", "four binary-weighted"),
    ("codes = 16", "codes = 15", "16 codes"),
    ("c2_fixed = ", "c2_fixed = -", "not a positive number"),
])
def test_loop_file_with_a_missing_or_garbled_bank_fails(tmp_path, old, new, message):
    text = LOOP_FILE.read_text()
    assert old in text
    path = tmp_path / "loop.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BuildError, match=message):
        loopfile.read(path)


# the reset code

def run_command(*arguments):
    found = shutil.which("hyaline-loop")
    assert found, "hyaline-loop is not on the PATH; install the project as the README says"
    return subprocess.run([found, *arguments], capture_output=True, text=True, timeout=300)


def test_committed_loop_is_stable_at_the_reset_code(table):
    lines, failures = command.reset_lines(command.reset_check(table))
    assert len(lines) == len(trim.RESET_RC) and not failures


def test_reset_check_reports_a_loop_made_unstable_at_effective_rc_0p70(tmp_path):
    copy = tmp_path / "ctdsm.loop.toml"
    shutil.copy(LOOP_FILE, copy)
    done = subprocess.run(["patch", "-s", str(copy), str(UNSTABLE)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = run_command("loop", "--reset", str(copy))
    assert found.returncode == 1
    assert "unstable at the reset code" in found.stderr and "effective rc 0.7: unstable" in found.stderr


def test_reset_check_fails_clearly_on_a_missing_loop_file(tmp_path):
    found = run_command("loop", "--reset", str(tmp_path / "none.toml"))
    assert found.returncode == 1 and "no loop file" in found.stderr
