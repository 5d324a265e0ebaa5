from math import factorial

import numpy as np
import pytest
from scipy import integrate

from hyaline_loop.loop import (architectures, coefficients, errormap, jitter, jitter_report, loopfile, mapping, ntf,
                               simulate, span, statespace)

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


@pytest.mark.parametrize("order", [1, 2, 3])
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


def test_expansion_of_poles_at_dc_against_integration():
    # r1/s + r2/s^2 + r3/s^3 beside a resonator pair, as a state-space model with the poles mixed by a change of basis
    residues, alpha, beta = np.array([0.3, -0.2, 0.05]), 0.25, 0.75
    early, late = 2e-3, -1e-3
    a = np.zeros((5, 5))
    a[1, 0] = a[2, 1] = 1.0
    a[3, 4], a[4, 3] = -0.2, 0.2
    b = np.array([1.0, 0.0, 0.0, 1.0, 0.0])
    c = np.array([*residues, 0.4, 0.1])
    mix = np.eye(5) + 0.3 * np.triu(np.ones((5, 5)), 1) - 0.2 * np.tril(np.ones((5, 5)), -1)
    expansion = errormap.expand(np.linalg.solve(mix, a @ mix), np.linalg.solve(mix, b), c @ mix, alpha, beta)
    kinds = sorted((type(term).__name__, getattr(term, "order", 0)) for term in expansion.terms)
    assert kinds == [("Integrator", 1), ("Integrator", 2), ("Integrator", 3), ("Pole", 0)]

    def impulse(t):
        return chain(residues)(t) + 0.4 * np.cos(0.2 * t) + 0.1 * np.sin(0.2 * t)

    nominal = expansion.response(16)
    assert nominal == pytest.approx(integrated(impulse, alpha, beta, 16), abs=1e-9)
    wanted = integrated(impulse, alpha + early, beta + late, 16) - nominal
    assert np.abs(expansion.response(16, early, late) - nominal - wanted).max() < 0.01 * np.abs(wanted).max()


def test_expansion_refuses_a_repeated_pole_away_from_dc():
    a = np.array([[-0.1, 1.0], [0.0, -0.1]])
    with pytest.raises(ValueError, match="repeated pole away from z = 1"):
        errormap.expand(a, np.array([0.0, 1.0]), np.array([1.0, 0.0]), 0.2, 0.7)
    # (z - 0.9)^2 in the prototype
    with pytest.raises(ValueError, match="repeated pole away from z = 1"):
        errormap.prototype([0.0, 1.0, 0.0, 0.0], np.polymul([1.0, -1.0], np.polymul([1, -0.9], [1, -0.9])), 0.2, 0.7)


def test_four_poles_at_dc_fail():
    with pytest.raises(ValueError, match="4 poles at z = 1"):
        errormap.expand(np.eye(4, k=-1), np.eye(4)[0], np.ones(4), 0.2, 0.7)
    with pytest.raises(ValueError, match="4 poles at z = 1"):
        errormap.prototype([0.0, 1.0, 0.0, 0.0, 0.0], [1.0, -4.0, 6.0, -4.0, 1.0], 0.2, 0.7)


@pytest.mark.parametrize("loop", ["architecture_a", "architecture_b"])
def test_prototype_gives_the_ntfs_loop_filter(loop):
    numerator, denominator = architectures.ntf_of(loop, None)
    top, bottom = ntf.loop_filter(numerator, denominator)
    expansion = errormap.prototype(-top, bottom, 0.25, 0.75)
    assert expansion.response(40) == pytest.approx(architectures.target(numerator, denominator, 40), abs=1e-9)


def test_terms_that_differ_from_the_state_space_model_fail(design):
    setting = architectures.setting("architecture_a", design, "rz")
    (expansion, delay), = setting.given
    errormap.agree(setting.augmented(), setting.alpha, setting.beta, setting.given, setting.node)
    # one coefficient 1% off
    changed = [errormap.Integrator(term.order, term.k * (1.01 if term.order == 2 else 1.0)) for term in expansion.terms]
    wrong = ((errormap.Expansion(changed, expansion.alpha, expansion.beta), delay),)
    with pytest.raises(ValueError, match="differ without jitter"):
        errormap.agree(setting.augmented(), setting.alpha, setting.beta, wrong, setting.node)
    broken = architectures.Setting(setting.space, setting.alpha, setting.beta, setting.full_scale, setting.node, wrong)
    with pytest.raises(ValueError, match="differ without jitter"):
        jitter.point(broken, "architecture_a", "rz", "independent", 1e-3, records=2)


def test_terms_for_other_edges_fail(design):
    setting = architectures.setting("architecture_b", design, "rz")
    (expansion, delay), = setting.given
    moved = ((errormap.Expansion(expansion.terms, 0.2, 0.75), delay),)
    with pytest.raises(ValueError, match="does not split into"):
        errormap.agree(setting.augmented(), setting.alpha, setting.beta, moved, setting.node)


@pytest.mark.parametrize("missing, says", [("dac", "DAC input"), ("readout", "comparator readout"),
                                           ("tone", "tone input")])
def test_loop_missing_an_input_or_its_readout_fails(missing, says):
    states, a = architectures.chain(3)
    parts = {"tone": [1.0, 0.0, 0.0], "dac": [-1.0, 0.0, 0.0], "readout": [0.5, 0.2, 0.05]}
    with pytest.raises(ValueError, match=says):
        statespace.Space(states, a, **{**parts, missing: None})
    with pytest.raises(ValueError, match=says):
        statespace.Space(states, a, **{**parts, missing: [0.0, 0.0, 0.0]})
    with pytest.raises(ValueError, match=says):
        statespace.Space(states, a, **{**parts, missing: [1.0, 0.0]})


def test_loop_without_the_readout_asked_for_fails():
    states, a = architectures.chain(2)
    space = statespace.Space(states, a, [1.0, 0.0], [-1.0, 0.0], [0.3, 0.1])
    with pytest.raises(ValueError, match="no output 'v2'"):
        space.output("v2")


def test_fit_of_a_structure_that_cannot_give_the_ntf_fails():
    numerator, denominator = ntf.synthesize(1.5, 0.0, order=3)
    states, a = architectures.chain(2)
    with pytest.raises(ValueError, match="no readout"):
        architectures.fitted(states, a, [1.0, 0.0], 0.25, 0.75, architectures.target(numerator, denominator), "two")


@pytest.mark.parametrize("loop", architectures.LOOPS)
def test_every_pulse_carries_one_periods_charge(design, loop):
    # the first DAC times the pulse width is the full-scale input over one period
    nrz, rz = (architectures.setting(loop, design, shape) for shape in ("nrz", "rz"))
    assert nrz.beta - nrz.alpha == pytest.approx(1.0) and rz.beta - rz.alpha == pytest.approx(0.5)
    if loop.startswith("ctdsm"):
        fraction = None if loop == "ctdsm" else 0.0
        for shape, width in (("nrz", 1.0), ("rz", 0.5)):
            assert architectures.circuit_loop(design, shape, fraction)["dac1_ratio"] * width == pytest.approx(1.0)
        return
    for setting, width in ((nrz, 1.0), (rz, 0.5)):
        assert setting.full_scale == 1.0
        assert setting.space.b[:, 1] * width == pytest.approx(-setting.space.b[:, 0], rel=1e-12)


@pytest.mark.parametrize("shape", ["nrz", "rz"])
def test_ctdsm_with_zeros_at_dc_has_no_divider_and_the_ntf(design, shape):
    loop = architectures.circuit_loop(design, shape, zero_fraction=0.0)
    assert loop["divider"] == 0.0
    alpha, beta = architectures.edges("ctdsm_dc", design, shape)
    numerator, denominator = coefficients.equivalent(loop, alpha, beta, design["ntf"]["design_rc"])
    top, bottom = ntf.loop_filter(*architectures.ntf_of("ctdsm_dc", design))
    assert denominator[:3] == pytest.approx(bottom, abs=1e-12)
    # the same loop filter up to the comparator's scale, which the second integrator's scale sets
    assert numerator[1:3] / numerator[1] == pytest.approx(top[1:3] / top[1], rel=1e-6)
    assert abs(numerator[3]) < 1e-9 * abs(numerator[1])


def test_dt_model_without_jitter_makes_the_impulse_invariant_models_decisions(design):
    loop = loopfile.loop_of(design)
    augmented = span.augmented_at(loop, 1.0)
    start = span.starts(augmented, 4, 5)
    bits, _ = mapping.dt_model(augmented, loop["alpha"], loop["beta"], start, 800)
    zero = np.zeros((4, 800))
    assert np.array_equal(errormap.dt_model(augmented, loop["alpha"], loop["beta"], zero, zero, start), bits)


@pytest.mark.parametrize("loop", architectures.LOOPS)
@pytest.mark.parametrize("shape", ["nrz", "rz"])
def test_dt_model_without_jitter_makes_the_simulators_decisions_on_every_loop(design, loop, shape):
    setting = architectures.setting(loop, design, shape)
    augmented = setting.augmented()
    start = span.starts(augmented, 4, 5)
    zero = np.zeros((4, 600))
    simulated, _, _ = simulate.simulate(augmented, start, setting.alpha, setting.beta, 600, setting.node,
                                        watch=(setting.node,))
    modelled = errormap.dt_model(augmented, setting.alpha, setting.beta, zero, zero, start, setting.node,
                                 setting.given)
    assert np.array_equal(modelled, simulated)


# the loops whose every term is exact in the edge errors make the simulator's decisions under jitter too
@pytest.mark.parametrize("loop", ["ctdsm", "architecture_b"])
@pytest.mark.parametrize("shape", jitter.SHAPES)
def test_dt_model_with_jitter_makes_the_simulators_decisions(design, loop, shape):
    setting = architectures.setting(loop, design, shape)
    alpha, beta = setting.alpha, setting.beta
    augmented = setting.augmented()
    start = span.starts(augmented, 4, 5)
    first, second = jitter.draws("independent", 3e-3, 4, 600, 11)
    rise, fall = jitter.pulses(shape, alpha, beta, first, second)
    alpha_error, beta_error = errormap.edge_errors(shape, first, second)
    assert rise - alpha == pytest.approx(alpha_error, abs=1e-15)
    assert fall - beta == pytest.approx(beta_error, abs=1e-15)
    simulated, _, _ = simulate.simulate(augmented, start, rise, fall, 600, setting.node, watch=(setting.node,))
    assert np.array_equal(errormap.dt_model(augmented, alpha, beta, alpha_error, beta_error, start, setting.node,
                                            setting.given), simulated)


def test_rz_loop_keeps_the_ntf(design):
    # both are matched to the ntf at the rc of the loop file's design
    rc = design["ntf"]["design_rc"]
    nrz = coefficients.equivalent(architectures.circuit_loop(design, "nrz"), design["clock"]["alpha"],
                                  design["clock"]["beta"], rc)
    rz = coefficients.equivalent(architectures.circuit_loop(design, "rz"), *architectures.RZ_EDGES, rc)
    # the loop filters agree up to the comparator's scale; the solve matches the resonator's angle, and its
    # radius follows the damping, which the pulse shape moves by under 0.1%
    assert coefficients.pole_angle(np.roots(rz[1])) == pytest.approx(coefficients.pole_angle(np.roots(nrz[1])),
                                                                     rel=1e-9)
    assert np.max(np.abs(np.roots(rz[1]))) == pytest.approx(np.max(np.abs(np.roots(nrz[1]))), abs=1e-3)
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


def fake(difference, shape="nrz", kind="independent", sigma=1e-3, loop="ctdsm", snr=60.0, share=1e-9):
    simulated = np.full(4, snr)
    return jitter.Point(loop, shape, kind, sigma, simulated + difference, simulated, simulated, np.zeros(4), 0.0,
                        share)


@pytest.mark.parametrize("difference, missed", [(1.01, True), (0.99, False), (-1.01, True), (-0.99, False)])
def test_miss_just_past_the_limit(difference, missed):
    assert bool(jitter.misses([fake(difference)])) is missed


@pytest.mark.parametrize("share, missed", [(1.01e-3, True), (0.99e-3, False), (np.nan, True)])
def test_miss_just_past_the_input_error_limit(share, missed):
    assert bool(jitter.misses([fake(0.0, share=share)])) is missed


def test_input_error_by_hand():
    clean = np.array([[0.0, 1.0, -1.0, 2.0]])
    driven = clean + np.array([[0.3, -0.4, 0.0, 0.0]])
    # the jitter moves the input by rms 0.25; the dt model misses a tenth of it, then all of it
    assert jitter.input_error(clean + 0.9 * (driven - clean), driven, clean) == pytest.approx(0.1)
    assert jitter.input_error(clean, driven, clean) == pytest.approx(1.0)
    assert jitter.input_error(driven, driven, clean) == 0.0
    with pytest.raises(ValueError, match="one shape"):
        jitter.input_error(clean[:, :3], driven, clean)
    with pytest.raises(ValueError, match="moves no comparator input"):
        jitter.input_error(clean, clean, clean)


def test_driven_dt_model_refuses_garbled_decisions(design):
    setting = architectures.setting("ctdsm_dc", design, "rz")
    augmented = setting.augmented()
    zero = np.zeros((2, 50))
    with pytest.raises(ValueError, match="decisions must be"):
        errormap.dt_model(augmented, setting.alpha, setting.beta, zero, zero, span.starts(augmented, 2, 1), "v2",
                          decisions=np.zeros((2, 50)))


def test_worst_point_in_both_orders():
    small, large = fake(0.3, sigma=1e-4), fake(-0.8, sigma=1e-2)
    assert jitter.worst([small, large]) is large
    assert jitter.worst([large, small]) is large
    with pytest.raises(ValueError):
        jitter.worst([])


def test_first_miss_and_first_departure_in_both_orders():
    low, high = fake(1.2, sigma=1e-4), fake(-1.5, sigma=1e-2)
    assert jitter.divergence([low, high]) == 1e-4
    assert jitter.divergence([high, low]) == 1e-4
    assert jitter.divergence([fake(0.5)]) is None
    apart, same = fake(0.0, sigma=3e-3), fake(0.0, sigma=1e-5)
    apart.disagreement = 1e-4
    assert jitter.departure([apart, same]) == 3e-3
    assert jitter.departure([same, apart]) == 3e-3
    assert jitter.departure([same]) is None


def shapes_at(loop, snrs, kind="independent"):
    # snrs: shape to the simulator's SNR at 1e-5 and at 1e-2
    return [fake(0.0, shape, kind, sigma, loop, snr) for shape, pair in snrs.items()
            for sigma, snr in zip((1e-5, 1e-2), pair)]


def test_findings_pick_the_least_loss_in_both_orders():
    snrs = {"nrz": (70, 46), "rz": (70, 40), "fixed_on": (70, 69.5), "fixed_off": (70, 39.5)}
    points = shapes_at("ctdsm", snrs)
    for order in (points, points[::-1]):
        found = jitter.conclusion(order, "ctdsm")
        assert found.least == "fixed_on"
        # NRZ less fixed-OFF, not the other way round
        assert found.distance == pytest.approx(6.5)
        assert found.loss["rz"] == pytest.approx(30.0)
    # fixed-ON just past NRZ's loss is no longer the least
    points = shapes_at("ctdsm", {**snrs, "fixed_on": (70, 45.9)})
    assert jitter.conclusion(points, "ctdsm").least == "nrz"
    assert jitter.conclusion(points[::-1], "ctdsm").least == "nrz"
    assert "is not (least: nrz)" in jitter.findings(jitter.conclusion(points, "ctdsm"))[0]


def test_findings_need_every_shape_at_two_levels():
    snrs = {"nrz": (70, 46), "rz": (70, 40), "fixed_on": (70, 69.5), "fixed_off": (70, 39.5)}
    points = shapes_at("ctdsm", snrs)
    with pytest.raises(ValueError, match="fixed_off, independent jitter has 1 levels"):
        jitter.conclusion(points[:-1], "ctdsm")
    with pytest.raises(ValueError, match="has 0 levels"):
        jitter.conclusion(points, "ctdsm", "accumulated")


def test_listed_miss_passes_and_an_unlisted_one_fails(tmp_path):
    missed = fake(2.0, shape="fixed_on", loop="architecture_a")
    assert jitter.pending_key(missed) == "hyaline:study:jitter_architecture_a_fixed_on_independent"
    pending = tmp_path / "pending"
    pending.write_text("hyaline:study:jitter_architecture_a_fixed_on_independent  2 dB apart\n")
    assert jitter.unlisted([missed], jitter.listed(pending)) == []
    # the same shape and kind on another loop is another row
    pending.write_text("hyaline:study:jitter_ctdsm_fixed_on_independent  2 dB apart\n")
    assert jitter.unlisted([missed], jitter.listed(pending)) == [missed]
    pending.write_text("hyaline:study:jitter_architecture_a_fixed_on_accumulated  2 dB apart\n")
    assert jitter.unlisted([missed], jitter.listed(pending)) == [missed]
    with pytest.raises(ValueError, match="pending list"):
        jitter.listed(tmp_path / "absent")


def test_short_form_levels():
    assert jitter.levels("ctdsm", short=True) == jitter.SHORT
    assert jitter.levels("architecture_a", short=True) == jitter.SHORT_OTHERS
    assert jitter.levels("ctdsm_dc") == jitter.JITTER
    with pytest.raises(ValueError, match="unknown loop"):
        jitter.levels("architecture_c")


def test_report_figures_and_a_stale_report(design, tmp_path):
    points = [fake(0.0, shape, kind, sigma, loop) for loop in jitter.LOOPS for shape in jitter.SHAPES
              for kind in jitter.KINDS for sigma in jitter.JITTER]
    path = tmp_path / "report.md"
    path.write_text(jitter_report.write(design, points))
    figures = jitter_report.read(path)
    assert len(figures) == len(points)
    assert jitter_report.stale(points, figures) == []
    assert len(jitter_report.stale([fake(0.06)], figures)) == 1
    assert jitter_report.stale([fake(0.04)], figures) == []
    # the same figures of another loop stand apart
    figures[("architecture_b", "nrz", "independent", "1e-3")] = (70.0, 70.0)
    assert jitter_report.stale([fake(0.0)], figures) == []
    assert len(jitter_report.stale([fake(0.0, loop="architecture_b")], figures)) == 1
    del figures[("ctdsm", "nrz", "independent", "1e-3")]
    assert "no row" in jitter_report.stale([fake(0.0)], figures)[0]


def test_report_gives_the_previous_loop_beside_its_own(design, tmp_path):
    points = [fake(0.0, shape, kind, sigma, loop) for loop in jitter.LOOPS for shape in jitter.SHAPES
              for kind in jitter.KINDS for sigma in jitter.JITTER]
    before = tmp_path / "before.md"
    before.write_text(jitter_report.write(design, points).replace("# Jitter study", "# Jitter study before", 1))
    previous = jitter_report.read(before)
    previous[("ctdsm_dc", "fixed_off", "accumulated", "1e-2")] = (60.0, 61.25)
    text = jitter_report.write(design, points, previous, jitter_report.title(before))
    assert '"Jitter study before"' in text
    row = next(line for line in text.splitlines() if line.startswith("| ctdsm_dc | fixed_off | accumulated |"))
    simulated = np.mean(fake(0.0).simulated)
    assert row == f"| ctdsm_dc | fixed_off | accumulated | {simulated:.2f} | {simulated:.2f} | 61.25 | {simulated:.2f} |"
    # the section's rows are not read as the study's own
    again = tmp_path / "again.md"
    again.write_text(text)
    assert len(jitter_report.read(again)) == len(points)
    del previous[("ctdsm", "rz", "independent", "1e-5")]
    with pytest.raises(ValueError, match="no row for ctdsm, rz, independent, 1e-5"):
        jitter_report.write(design, points, previous, "before")


def test_report_without_a_title_fails(tmp_path):
    path = tmp_path / "report.md"
    path.write_text("| 1e-3 | 70.00 |\n")
    with pytest.raises(ValueError, match="no title"):
        jitter_report.title(path)


def test_report_without_a_loop_fails(design):
    points = [fake(0.0, shape, kind, sigma) for shape in jitter.SHAPES for kind in jitter.KINDS
              for sigma in jitter.JITTER]
    with pytest.raises(ValueError, match="no point of ctdsm_dc"):
        jitter_report.write(design, points)


def test_garbled_or_missing_report_fails(tmp_path):
    garbled = tmp_path / "report.md"
    garbled.write_text("# Jitter study\n\n| sigma/T | DT model |\n| one | two |\n")
    with pytest.raises(ValueError, match="no result rows"):
        jitter_report.read(garbled)
    # rows under a heading of two names, the form before the loops, are not read
    garbled.write_text("### nrz, independent jitter\n\n| 1e-3 | 70.00 | 70.00 | 70.00 | 0.00 | 0.100 |\n")
    with pytest.raises(ValueError, match="no result rows"):
        jitter_report.read(garbled)
    with pytest.raises(ValueError, match="cannot read"):
        jitter_report.read(tmp_path / "absent.md")


def test_committed_report_names_its_command_and_its_misses_are_pending():
    text = open(REPORT).read()
    assert jitter_report.COMMAND in text and f"seed {jitter.SEED}" in text
    assert len(jitter_report.read(REPORT)) == len(jitter.LOOPS) * len(jitter.SHAPES) * len(jitter.KINDS) \
        * len(jitter.JITTER)
    missed = set()
    for line in text.splitlines():
        if line.startswith("- miss:"):
            loop, shape, kind = (word.rstrip(",") for word in line.split()[2:5])
            missed.add(f"{jitter.PENDING_PREFIX}{loop}_{shape}_{kind}")
    # a miss row is keyed by loop, shape and kind; other rows of the study share the prefix
    keys = {f"{jitter.PENDING_PREFIX}{loop}_{shape}_{kind}" for loop in jitter.LOOPS for shape in jitter.SHAPES
            for kind in jitter.KINDS}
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
