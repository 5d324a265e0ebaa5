import re
from pathlib import Path

import numpy as np
import pytest

from hyaline_loop import spice
from hyaline_loop.loop import circuit, loopfile, simulate, span, spectrum

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tests/cases/loop_amplifiers.spice"
VDD = 2.7
PERIODS = 64
STEP = circuit.PERIOD / 200
EDGE = 1e-12
LIMIT = 0.01
PHASE = 0.7


@pytest.fixture(scope="module")
def table():
    return loopfile.read(ROOT / "sizes/ctdsm.loop.toml")


def amplifier_lines(loop, rc, gbw):
    """The loop filter at rc with each amplifier a transconductance into 1 pF and a buffer."""
    transconductance = 2 * np.pi * gbw * 1e-12
    text = re.sub(r"^(c\w* \S+ \S+ \S+)$", r"\1 ic=0", circuit.spice(loop, rc=rc, vdd=VDD), flags=re.M)
    for name in ("ota1", "ota2"):
        text, count = re.subn(rf"^e{name} (\S+) vcm (\S+) (\S+) \S+$",
                              rf"g{name} vcm x{name} \2 \3 {transconductance:.12g}\nc{name} x{name} vcm 1e-12 ic=0\n"
                              rf"e{name} \1 vcm x{name} vcm 1", text, flags=re.M)
        assert count == 1, name
    return text


def levels(loop, bits):
    """PWL points of the dac level: off until the first edge, then each decision from n + alpha."""
    points = ["0 0"]
    previous = 0.0
    for n, bit in enumerate(bits):
        edge = (n + loop["alpha"]) * circuit.PERIOD
        points += [f"{edge:.15g} {previous:g}", f"{edge + EDGE:.15g} {bit:g}"]
        previous = bit
    return " ".join(points)


def deck(loop, rc, gbw, bits):
    unit = loop["fs_ratio"] * VDD / (loop["r1"] * rc)
    return TEMPLATE.read_text().format(
        vcm=VDD / 2, amplitude=f"{loop['fs_ratio'] * VDD * 10 ** (span.TONE_DBFS / 20):.12g}",
        omega=f"{2 * np.pi * spectrum.tone_frequency():.12g}", phase=PHASE, loop=amplifier_lines(loop, rc, gbw).rstrip(),
        levels=levels(loop, bits), first=f"{unit * loop['dac1_ratio']:.12g}", second=f"{unit * loop['dac2_ratio']:.12g}",
        step=STEP, stop=(PERIODS + 0.5) * circuit.PERIOD)


def simulator(loop, rc, gbw):
    """The recorded decisions of a free run, and the comparator input at each sample with the dac
    driven from them, in volts."""
    augmented = span.augmented_at(loop, rc, gbw=gbw)
    start = augmented.start(np.zeros((1, augmented.count)), [PHASE])
    bits, _, _ = simulate.simulate(augmented, start, loop["alpha"], loop["beta"], PERIODS)
    sampled = np.zeros((1, PERIODS))
    forced, _, _ = simulate.simulate(augmented, start, loop["alpha"], loop["beta"], PERIODS, decisions=bits,
                                     sampled=sampled)
    assert np.array_equal(forced, bits)
    return bits[0], sampled[0] * VDD


def samples(text, folder):
    """The comparator input of an ngspice run at each sampling instant, in volts."""
    spice.run(text, folder, "loop")
    path = folder / "v2.txt"
    if not path.is_file():
        raise spice.SimulationError(f"{path}: the run wrote no v2")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data[-1, 0] < (PERIODS - 1) * circuit.PERIOD:
        raise spice.SimulationError(f"{path}: {data.shape} does not cover {PERIODS} periods")
    return np.interp(np.arange(PERIODS) * circuit.PERIOD, data[:, 0], data[:, 1])


def ngspice(loop, rc, gbw, bits, folder):
    return samples(deck(loop, rc, gbw, bits), folder)


def distance(found, expected):
    """Largest difference of two sampled waveforms over the first one's peak."""
    return float(np.abs(found - expected).max() / np.abs(found).max())


def test_distance_just_inside_and_past_one_percent():
    base = np.array([1.0, -0.5, 0.25])
    assert distance(base, base + np.array([0.0099, 0, 0])) < LIMIT
    assert distance(base, base + np.array([0, 0.0101, 0])) > LIMIT


@pytest.mark.parametrize("rc", [0.9, 1.1])
def test_the_loop_with_its_amplifiers_in_ngspice_gives_the_simulators_samples(tmp_path, table, rc):
    loop = loopfile.loop_of(table)
    gbw = table["amplifiers"]["gbw_hz"] / rc
    bits, expected = simulator(loop, rc, gbw)
    found = ngspice(loop, rc, gbw, bits, tmp_path)
    assert distance(found, expected) <= LIMIT


def test_an_amplifier_twice_as_fast_fails_the_comparison(tmp_path, table):
    loop = loopfile.loop_of(table)
    rc = 0.9
    gbw = table["amplifiers"]["gbw_hz"] / rc
    bits, expected = simulator(loop, rc, gbw)
    found = ngspice(loop, rc, 2 * gbw, bits, tmp_path)
    assert distance(found, expected) > LIMIT


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("wrdata v2.txt difference", ""), "no v2"),
    (lambda text: re.sub(r"^tran (\S+) \S+", rf"tran \1 {10 * circuit.PERIOD}", text, flags=re.M), "does not cover"),
])
def test_a_run_without_its_whole_waveform_is_void(tmp_path, table, change, message):
    text = change(deck(loopfile.loop_of(table), 1.0, 10e6, np.ones(PERIODS)))
    with pytest.raises(spice.SimulationError, match=message):
        samples(text, tmp_path)
