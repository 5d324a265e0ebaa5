import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from hyaline_loop import spice
from hyaline_loop.loop import circuit, loopfile, span, spectrum

ROOT = Path(__file__).resolve().parent.parent
LOOP_FILE = ROOT / "sizes/ctdsm.loop.toml"
TEMPLATE = ROOT / "tests/cases/loop_ideal.spice"
VDD = 2.7
AXIS_LIMIT = 0.02
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POLE = re.compile(rf"^\s*pole\(\d+\)\s*=\s*({NUMBER})\s*,\s*({NUMBER})\s*$")
RECORDS = 16
WORKERS = min(8, os.cpu_count() or 1)
STEP = circuit.PERIOD / 50
# the comparator output follows v2 1 ps after the time point on the sampling instant
SAMPLE_DELAY = 2e-12
SQNR_LIMIT = 1.5
EDGE_LIMIT = 1e-9
# the last decision's mid-bit falls after the end of its record
PERIODS = span.SETTLE + spectrum.POINTS + 2


@pytest.fixture(scope="module")
def loop():
    return loopfile.loop_of(loopfile.read(LOOP_FILE))


def substitute(pattern, new, text, count):
    text, found = re.subn(pattern, new, text, flags=re.M)
    if found != count:
        raise ValueError(f"{pattern!r} matches {found} lines of the loop, not {count}")
    return text


def resonator_deck(loop):
    return (f"* resonator of ctdsm\nvvcm vcm 0 {VDD / 2}\nvin in vcm 0\n{circuit.spice(loop, vdd=VDD)}"
            ".control\npz vg2 vcm v2 vcm cur pol\nprint all\n.endc\n.end\n")


def reversed_deck(loop):
    """The wrong loop of finding R1: ota1's non-inverting input on vcm, rg = r1/divider from v2 into vg1."""
    text = substitute(r"^(eota1 \S+ \S+ )res ", r"\1vcm ", resonator_deck(loop), 1)
    text = substitute(r"^rdiv[12] .*\n", "", text, 2)
    return substitute(r"^\.control$", f"rg v2 vg1 {loop['r1'] / loop['divider']:.9g}\n.control", text, 1)


def reversed_parts(loop):
    parts = []
    for part in circuit.elements(loop):
        if part.name == "ota1":
            parts.append(replace(part, nodes=("0",) + part.nodes[1:]))
        elif part.name not in ("rdiv1", "rdiv2"):
            parts.append(part)
    return parts + [circuit.Element("R", "rg", ("v2", "vg1"), loop["r1"] / loop["divider"])]


def all_poles(text):
    found = []
    for line in text.splitlines():
        if line.strip().lower().startswith("pole("):
            match = POLE.match(line)
            if not match:
                raise spice.SimulationError(f"can't read the pole line {line.strip()!r}")
            found.append(complex(float(match[1]), float(match[2])))
    return sorted(found, key=lambda pole: (pole.real, pole.imag))


def poles(text):
    """The poles that a .pz run prints; a run that gives other than the resonator's two is void."""
    found = all_poles(text)
    if len(found) != 2:
        raise spice.SimulationError(f"the run gives {len(found)} poles, not the resonator's two")
    return found


def eigenvalues(parts):
    return list(np.linalg.eigvals(circuit.StateSpace(parts).a))


def damping(found):
    """abs(real)/abs(pole), the larger of the pair."""
    return max(abs(pole.real) / abs(pole) for pole in found)


def on_axis(found, limit=AXIS_LIMIT):
    return damping(found) <= limit


def pair(ratio, magnitude=8.3e4):
    pole = magnitude * complex(-ratio, np.sqrt(1 - ratio ** 2))
    return [pole, pole.conjugate()]


@pytest.mark.parametrize("found, expected", [
    (pair(0.0201), False),
    (pair(0.0199), True),
    ([complex(-8.3e4, 0), complex(8.4e4, 0)], False),
])
def test_pole_check_turns_at_two_percent(found, expected):
    assert on_axis(found) is expected


@pytest.mark.parametrize("text", [
    "",
    "pole(1) = -4.77545e+03,8.306418e+04\n",
    "pole(1) = -4.77545e+03,8.306418e+04\npole(2) = -4.77545e+03,nan\n",
    "pole(1) = -4.77545e+03 8.306418e+04\npole(2) = -4.77545e+03 -8.30642e+04\n",
    "pole(1) = -4.77545e+03,8.306418e+04\npole(2) = -4.77545e+03,-8.30642e+04\npole(3) = -1e9,0\n",
])
def test_missing_or_garbled_poles_void_the_run(text):
    with pytest.raises(spice.SimulationError):
        poles(text)


def test_a_run_that_prints_no_poles_is_void(tmp_path, loop):
    deck = substitute(r"^pz .*$", "op", resonator_deck(loop), 1)
    with pytest.raises(spice.SimulationError, match="0 poles"):
        poles(spice.run(deck, tmp_path))


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: signoff/pending hyaline:study:resonator_damping; "
                          "abs(real)/abs(pole) = 0.0628 in ngspice and in the eigenvalues")
def test_resonator_poles_lie_within_two_percent_of_the_imaginary_axis(tmp_path, loop):
    found = poles(spice.run(resonator_deck(loop), tmp_path))
    assert on_axis(found), f"poles {found}: abs(real)/abs(pole) = {damping(found):.4f}"


@pytest.mark.parametrize("deck, parts", [(resonator_deck, circuit.elements), (reversed_deck, reversed_parts)])
def test_ngspice_and_the_eigenvalues_give_one_damping(tmp_path, loop, deck, parts):
    found = damping(poles(spice.run(deck(loop), tmp_path)))
    expected = damping(eigenvalues(parts(loop)))
    assert abs(found - expected) <= 0.002, f"ngspice {found:.5f}, eigenvalues {expected:.5f}"


def test_the_reversed_resonator_leaves_the_imaginary_axis(tmp_path, loop):
    right = poles(spice.run(resonator_deck(loop), tmp_path / "right"))
    wrong = poles(spice.run(reversed_deck(loop), tmp_path / "wrong"))
    assert all(pole.imag != 0 for pole in right) and damping(right) < 0.2, right
    assert not (all(pole.imag != 0 for pole in wrong) and damping(wrong) < 0.2), wrong
    assert not on_axis(wrong), wrong


def gbw_deck(loop, gbw, margin=None):
    """The resonator deck with each amplifier a transconductance into 1 pF and a buffer, a single
    pole at gbw with no output resistance, as the loop model takes it. With a phase margin a
    second transconductance into 1 pF, its own output fed back, puts the pole of second_pole."""
    transconductance = 2 * np.pi * gbw * 1e-12
    second = 0.0 if margin is None else 2 * np.pi * gbw * circuit.second_pole(margin) * 1e-12
    text = resonator_deck(loop)
    for name in ("ota1", "ota2"):
        stage = f"x{name}" if margin is None else f"y{name}"
        extra = "" if margin is None else (rf"g{name}b vcm y{name} x{name} y{name} {second:.9g}\n"
                                           rf"c{name}b y{name} vcm 1e-12\n")
        text = substitute(rf"^e{name} (\S+) vcm (\S+) (\S+) \S+$",
                          rf"g{name} vcm x{name} \2 \3 {transconductance:.9g}\nc{name} x{name} vcm 1e-12\n"
                          + extra + rf"e{name} \1 vcm {stage} vcm 1", text, 1)
    return text


@pytest.mark.parametrize("margin, count", [(None, 4), (55.0, 6)])
def test_the_amplifier_model_has_the_poles_of_ngspice(tmp_path, loop, margin, count):
    # the loop model's single-pole and two-pole amplifiers against the same loop in ngspice
    gbw = 20e6
    found = all_poles(spice.run(gbw_deck(loop, gbw, margin), tmp_path))
    space = circuit.StateSpace(circuit.elements(loop), gbw=gbw, phase_margin=margin)
    expected = sorted(np.linalg.eigvals(space.a), key=lambda pole: (pole.real, pole.imag))
    assert len(found) == len(expected) == count, found
    for pole, other in zip(found, expected):
        assert abs(pole - other) <= 1e-3 * abs(other), (found, expected)


def dac_currents(loop, vdd=VDD):
    unit = loop["fs_ratio"] * vdd / loop["r1"]
    return unit * loop["dac1_ratio"], unit * loop["dac2_ratio"]


def clock_file(loop):
    """d_source lines: the sampling clock rises SAMPLE_DELAY after n T, the retiming clock at (n + alpha) T."""
    period, alpha = circuit.PERIOD, float(loop["alpha"])
    changes = sorted([(n * period + SAMPLE_DELAY, 0, "1s") for n in range(1, PERIODS)]
                     + [((n + 0.5) * period, 0, "0s") for n in range(1, PERIODS)]
                     + [((n + alpha) * period, 1, "1s") for n in range(PERIODS)]
                     + [((n + alpha + 0.5) * period, 1, "0s") for n in range(PERIODS)])
    state = ["0s", "0s"]
    lines = ["0 0s 0s"]
    for index, (time, channel, level) in enumerate(changes):
        state[channel] = level
        # d_source takes one line a time, with every change at that time
        if index + 1 < len(changes) and changes[index + 1][0] == time:
            continue
        lines.append(f"{time:.17g} {state[0]} {state[1]}")
    return "\n".join(lines) + "\n"


def loop_deck(loop, phase):
    period = circuit.PERIOD
    first, second = dac_currents(loop)
    filter_lines = substitute(r"^(c\w* \S+ \S+ \S+)$", r"\1 ic=0", circuit.spice(loop, vdd=VDD), 2)
    return TEMPLATE.read_text().format(
        vcm=VDD / 2, amplitude=f"{loop['fs_ratio'] * VDD * 10 ** (span.TONE_DBFS / 20):.12g}",
        omega=f"{2 * np.pi * spectrum.tone_frequency():.12g}", phase=f"{phase:.12g}", loop=filter_lines.rstrip(),
        quarter=period / 4, period=period, first=f"{first:.12g}", second=f"{second:.12g}", step=STEP,
        start=span.SETTLE * period, stop=PERIODS * period)


def run_record(loop, phase, folder):
    folder.mkdir(parents=True)
    (folder / "clock.txt").write_text(clock_file(loop))
    spice.run(loop_deck(loop, phase), folder, "loop")
    path = folder / "current.txt"
    if not path.is_file():
        raise spice.SimulationError(f"{path}: the run wrote no dac current")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < spectrum.POINTS:
        raise spice.SimulationError(f"{path}: {data.shape} is not a waveform of one record")
    return data[:, 0], data[:, 1]


def decisions(loop, time, current):
    """The retimed bits at mid-bit, read from the current of dac1."""
    middle = (span.SETTLE + np.arange(spectrum.POINTS) + loop["alpha"] + 0.5) * circuit.PERIOD
    if time[0] > middle[0] or time[-1] < middle[-1]:
        raise spice.SimulationError(f"the waveform from {time[0]:g} to {time[-1]:g} s misses part of the record")
    level = np.interp(middle, time, current) / dac_currents(loop)[0]
    off = np.abs(np.abs(level) - 1)
    if np.any(off > 1e-6):
        raise spice.SimulationError(f"the dac current is not full scale at mid-bit {np.argmax(off)}")
    return np.sign(level)


@pytest.fixture(scope="module")
def records(loop, tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_records")
    phases = np.random.default_rng(span.SEED).uniform(0, 2 * np.pi, RECORDS)
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda index: run_record(loop, phases[index], folder / f"record{index}"),
                             range(RECORDS)))
    return {"bits": np.array([decisions(loop, *run) for run in runs]), "first": runs[0]}


def test_the_loop_in_ngspice_gives_the_simulator_sqnr(loop, records):
    for name, current in zip(("idac1", "idac2"), dac_currents(loop)):
        line = next(line for line in circuit.spice(loop, vdd=VDD).splitlines() if line.startswith(f"* {name} "))
        assert float(line.split()[4]) == pytest.approx(current, rel=1e-8), line
    found = spectrum.sqnr(records["bits"])
    simulated = span.run(loop, 1.0, records=RECORDS, seed=span.SEED)
    assert abs(found.mean() - simulated.mean) <= SQNR_LIMIT, (
        f"ngspice mean {found.mean():.2f} dB {np.round(found, 2).tolist()}, "
        f"simulator mean {simulated.mean:.2f} dB {np.round(simulated.sqnr, 2).tolist()}")


def test_dac_current_changes_sign_at_alpha(loop, records):
    time, current = records["first"]
    period, alpha = circuit.PERIOD, loop["alpha"]
    change = np.nonzero(np.sign(current[:-1]) * np.sign(current[1:]) < 0)[0]
    assert change.size > 0, "the dac current of the first record never changes sign"
    nominal = (np.round(time[change] / period - alpha) + alpha) * period
    # the sign changes between the two saved points about it, and both must lie within the limit
    before, after = nominal - time[change], time[change + 1] - nominal
    assert before[0] <= EDGE_LIMIT and after[0] <= EDGE_LIMIT, (time[change[0]], time[change[0] + 1])
    worst = int(np.argmax(np.maximum(before, after)))
    assert np.all(np.maximum(before, after) <= EDGE_LIMIT), (time[change[worst]], time[change[worst] + 1])


def test_the_comparator_sees_every_sampling_instant(records):
    time, _ = records["first"]
    instants = (span.SETTLE + 1 + np.arange(spectrum.POINTS)) * circuit.PERIOD
    nearest = time[np.minimum(np.searchsorted(time, instants - 1e-12), time.size - 1)]
    assert np.all(np.abs(nearest - instants) < 1e-12), instants[np.argmax(np.abs(nearest - instants))]
