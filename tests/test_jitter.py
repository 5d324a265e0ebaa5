from math import factorial

import numpy as np
import pytest
from scipy import integrate

from hyaline_loop.loop import coefficients, errormap, jitter, jitter_report, loopfile, mapping, simulate, span

LOOP_FILE = "sizes/ctdsm.loop.toml"
REPORT = "doc/jitter-study.md"


@pytest.fixture(scope="module")
def design():
    return loopfile.read(LOOP_FILE)


def integrated(impulse, rise, fall, samples):
    """Samples of a filter's output after one unit pulse from rise to fall, by numerical integration
    of its impulse response over the pulse."""
    found = np.zeros(samples)
    for n in range(1, samples):
        found[n], _ = integrate.quad(lambda t: impulse(n - t), rise, fall, epsabs=1e-14, epsrel=1e-12)
    return found


def chain(residues):
    # impulse response of sum r_m / s^m
    return lambda t: sum(r * t ** (m - 1) / factorial(m - 1) for m, r in enumerate(residues, 1))


def chain_residues(order, k, alpha, beta):
    # the CT residues whose sampled pulse response is k/(z-1)^order, from its first samples
    rows = [[((n - alpha) ** m - (n - beta) ** m) / factorial(m) for m in range(1, order + 1)]
            for n in range(1, order + 1)]
    wanted = [k * np.prod([n - j for j in range(1, order)]) / factorial(order - 1) for n in range(1, order + 1)]
    return np.linalg.solve(rows, wanted)


@pytest.mark.parametrize("order", [2, 3])
def test_table_one_term_against_integration(order):
    k, alpha, beta = 0.7, 0.2, 0.65
    early, late = 2e-3, -1e-3
    residues = chain_residues(order, k, alpha, beta)
    if order == 2:
        # the residues of the paper's second-order term
        width = beta - alpha
        assert residues == pytest.approx([0.5 * k * (alpha + beta - 2) / width, k / width], rel=1e-9)
    expansion = errormap.Expansion([errormap.Integrator(order, k)], alpha, beta)
    nominal = expansion.response(16)
    assert nominal == pytest.approx(integrated(chain(residues), alpha, beta, 16), abs=1e-9)

    wanted = integrated(chain(residues), alpha + early, beta + late, 16) - nominal
    scale = np.abs(wanted).max()
    assert np.abs(expansion.response(16, early, late) - nominal - wanted).max() < 0.01 * scale
    # swapped edges or a doubled error would not pass
    assert np.abs(expansion.response(16, late, early) - nominal - wanted).max() > 0.1 * scale
    assert np.abs(expansion.response(16, 2 * early, 2 * late) - nominal - wanted).max() > 0.1 * scale


def test_table_two_pair_against_integration():
    # a resonator pair k/(s - p) + conj, sampled after one jittered pulse
    pole, residue, alpha, beta = complex(-0.01, 0.3), complex(0.4, -0.2), 0.3, 0.8
    early, late = 4e-3, -3e-3
    z = np.exp(pole)
    k = residue * z * (z ** -alpha - z ** -beta) / pole
    expansion = errormap.Expansion([errormap.Pole(z, k)], alpha, beta)
    wanted = integrated(lambda t: 2 * (residue * np.exp(pole * t)).real, alpha + early, beta + late, 12)
    assert expansion.response(12, early, late) == pytest.approx(wanted, abs=1e-10)
    # the same pulse without its errors lies well outside that
    assert np.abs(expansion.response(12) - wanted).max() > 1e-4


def test_expansion_refuses_a_repeated_pole():
    a = np.array([[0.0, 1.0], [0.0, 0.0]])
    with pytest.raises(ValueError, match="repeated pole"):
        errormap.expand(a, np.array([0.0, 1.0]), np.array([1.0, 0.0]), 0.2, 0.7)


def test_dt_model_without_jitter_makes_the_impulse_invariant_models_decisions(design):
    loop = loopfile.loop_of(design)
    augmented = span.augmented_at(loop, 1.0)
    start = span.starts(augmented, 4, 5)
    bits, _ = mapping.dt_model(augmented, loop["alpha"], loop["beta"], start, 800)
    zero = np.zeros((4, 800))
    assert np.array_equal(errormap.dt_model(augmented, loop["alpha"], loop["beta"], zero, zero, start), bits)


@pytest.mark.parametrize("shape", jitter.SHAPES)
def test_dt_model_with_jitter_makes_the_simulators_decisions(design, shape):
    alpha, beta = jitter.edges(design, shape)
    augmented = span.augmented_at(jitter.loop_for(design, shape), 1.0)
    start = span.starts(augmented, 4, 5)
    first, second = jitter.draws("independent", 3e-3, 4, 600, 11)
    rise, fall = jitter.pulses(shape, alpha, beta, first, second)
    alpha_error, beta_error = errormap.edge_errors(shape, first, second)
    assert rise - alpha == pytest.approx(alpha_error, abs=1e-15)
    assert fall - beta == pytest.approx(beta_error, abs=1e-15)
    simulated, _, _ = simulate.simulate(augmented, start, rise, fall, 600)
    assert np.array_equal(errormap.dt_model(augmented, alpha, beta, alpha_error, beta_error, start), simulated)


def test_rz_loop_keeps_the_ntf(design):
    # both are matched to the ntf at the rc of the loop file's design
    rc = design["ntf"]["design_rc"]
    nrz = coefficients.equivalent(jitter.loop_for(design, "nrz"), design["clock"]["alpha"], design["clock"]["beta"], rc)
    rz = coefficients.equivalent(jitter.loop_for(design, "rz"), *jitter.RZ_EDGES, rc)
    # the loop filters agree up to the comparator's scale
    assert rz[1][:3] == pytest.approx(nrz[1][:3], abs=1e-4)
    assert rz[0][1:3] / rz[0][1] == pytest.approx(nrz[0][1:3] / nrz[0][1], abs=1e-3)
    assert abs(rz[0][3]) < 1e-9


def test_shapes_tie_their_edges():
    first, second = jitter.draws("independent", 1e-2, 3, 50, 2)
    on_alpha, on_beta = errormap.edge_errors("fixed_on", first, second)
    assert np.array_equal(on_alpha, on_beta)
    for shape in ("nrz", "fixed_off"):
        alpha_error, beta_error = errormap.edge_errors(shape, first, second)
        assert np.array_equal(alpha_error[:, 1:], beta_error[:, :-1])
    alpha_error, beta_error = errormap.edge_errors("rz", first, second)
    assert not np.any(alpha_error == beta_error)


def test_accumulated_jitter_ends_at_sigma():
    first, second = jitter.draws("accumulated", 1e-3, 4000, 99, 3)
    assert np.std(first[:, -1]) == pytest.approx(1e-3, rel=0.05)
    assert np.std(first[:, 0]) == pytest.approx(1e-4, rel=0.1)


@pytest.mark.parametrize("first, second", [
    (np.zeros((2, 5)), np.zeros((2, 6))),
    (np.zeros((2, 1)), np.zeros((2, 1))),
    (np.zeros(6), np.zeros(6)),
    (np.full((2, 6), np.nan), np.zeros((2, 6))),
])
def test_garbled_edge_list_fails(first, second):
    with pytest.raises(ValueError, match="edge errors"):
        errormap.edge_errors("rz", first, second)


def test_unknown_shape_or_kind_fails():
    with pytest.raises(ValueError, match="unknown pulse shape"):
        errormap.edge_errors("rz_late", np.zeros((1, 4)), np.zeros((1, 4)))
    with pytest.raises(ValueError, match="unknown jitter kind"):
        jitter.draws("flicker", 1e-3, 1, 4, 0)


def test_nrz_estimate_of_a_short_stream():
    bits = [[1, 1, -1, -1, 1]]
    shifts = [[0.1, 0.2, 0.3, 0.4, 0.5]]
    assert jitter.nrz_error(bits, shifts)[0] == pytest.approx([0.0, 0.0, -0.6, 0.0, 1.0])


@pytest.mark.parametrize("shifts", [[[0.1, 0.2, 0.3]], [[0.1, np.nan, 0.3, 0.4, 0.5]]])
def test_nrz_estimate_refuses_a_garbled_edge_list(shifts):
    with pytest.raises(ValueError, match="edge errors"):
        jitter.nrz_error([[1, 1, -1, -1, 1]], shifts)


def test_tonality_of_white_noise_and_of_a_tone():
    noise = np.random.default_rng(4).normal(size=(32, 4096))
    assert abs(np.mean(jitter.tonality(noise))) < 0.01
    tone = np.sin(2 * np.pi * 37 * np.arange(4096) / 4096)
    assert jitter.tonality(tone)[0] > 0.99
    # the tone's own bin left out, nothing tonal remains
    assert abs(jitter.tonality(tone + 1e-3 * noise[0], excluded=(37,))[0]) < 0.02


def test_tonality_refuses_a_short_record():
    with pytest.raises(ValueError, match="too short"):
        jitter.tonality(np.ones(40))


def fake(difference, shape="nrz", kind="independent", sigma=1e-3):
    simulated = np.full(4, 60.0)
    return jitter.Point(shape, kind, sigma, simulated + difference, simulated, simulated, np.zeros(4), 0.0)


@pytest.mark.parametrize("difference, missed", [(1.01, True), (0.99, False), (-1.01, True), (-0.99, False)])
def test_miss_just_past_the_limit(difference, missed):
    assert bool(jitter.misses([fake(difference)])) is missed


def test_worst_point_in_both_orders():
    small, large = fake(0.3, sigma=1e-4), fake(-0.8, sigma=1e-2)
    assert jitter.worst([small, large]) is large
    assert jitter.worst([large, small]) is large
    with pytest.raises(ValueError):
        jitter.worst([])


def test_listed_miss_passes_and_an_unlisted_one_fails(tmp_path):
    missed = fake(2.0, shape="fixed_on")
    pending = tmp_path / "pending"
    pending.write_text("hyaline:study:jitter_fixed_on_independent  2 dB apart\n")
    assert jitter.unlisted([missed], jitter.listed(pending)) == []
    pending.write_text("hyaline:study:jitter_fixed_on_accumulated  2 dB apart\n")
    assert jitter.unlisted([missed], jitter.listed(pending)) == [missed]
    with pytest.raises(ValueError, match="pending list"):
        jitter.listed(tmp_path / "absent")


def test_report_figures_and_a_stale_report(design, tmp_path):
    points = [fake(0.0, shape, kind, sigma) for shape in jitter.SHAPES for kind in jitter.KINDS
              for sigma in jitter.JITTER]
    path = tmp_path / "report.md"
    path.write_text(jitter_report.write(design, points))
    figures = jitter_report.read(path)
    assert jitter_report.stale(points, figures) == []
    assert len(jitter_report.stale([fake(0.06)], figures)) == 1
    assert jitter_report.stale([fake(0.04)], figures) == []
    del figures[("nrz", "independent", "1e-3")]
    assert "no row" in jitter_report.stale([fake(0.0)], figures)[0]


def test_garbled_or_missing_report_fails(tmp_path):
    garbled = tmp_path / "report.md"
    garbled.write_text("# Jitter study\n\n| sigma/T | DT model |\n| one | two |\n")
    with pytest.raises(ValueError, match="no result rows"):
        jitter_report.read(garbled)
    with pytest.raises(ValueError, match="cannot read"):
        jitter_report.read(tmp_path / "absent.md")


def test_committed_report_names_its_command_and_its_misses_are_pending():
    text = open(REPORT).read()
    assert jitter_report.COMMAND in text and f"seed {jitter.SEED}" in text
    assert len(jitter_report.read(REPORT)) == len(jitter.SHAPES) * len(jitter.KINDS) * len(jitter.JITTER)
    missed = {f"{jitter.PENDING_PREFIX}{line.split()[2].rstrip(',')}_{line.split()[3]}"
              for line in text.splitlines() if line.startswith("- miss:")}
    # a miss row is keyed by shape and kind; other rows of the study share the prefix
    keys = {f"{jitter.PENDING_PREFIX}{shape}_{kind}" for shape in jitter.SHAPES for kind in jitter.KINDS}
    pending = set(jitter.listed("signoff/pending")) & keys
    assert pending == missed


def test_command_fails_on_a_missing_input_and_writes_nothing(tmp_path, capsys):
    from hyaline_loop import cli
    report = tmp_path / "report.md"
    assert cli.main(["jitter", "--loop", str(tmp_path / "absent.toml"), "--report", str(report)]) == 1
    assert "no loop file" in capsys.readouterr().err
    assert cli.main(["jitter", "--short", "--pending", str(tmp_path / "absent"), "--report", str(report)]) == 1
    assert "cannot read the pending list" in capsys.readouterr().err
    assert not report.exists()
