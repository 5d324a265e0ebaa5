"""The jitter study's report, doc/jitter-study.md, and the check of a fresh run against it."""
import re

import numpy as np

from hyaline_loop.loop import architectures, errormap, jitter, ntf, span, spectrum

COMMAND = "hyaline-loop jitter --report doc/jitter-study.md --previous doc/jitter-study-untrimmed.md"
# a fresh run on the report's seed repeats its figures, which the report rounds to 0.01 dB
STALE_DB = 0.05

NUMBER = r"(-?[\d.]+(?:e[-+]\d+)?)"
ROW = re.compile(r"^\| (\d+e-\d+)" + r" \| " + r" \| ".join([NUMBER] * 6) + r" \|$")
HEADING = re.compile(r"^### (\w+), (\w+), (\w+) jitter$")

RULES = {
    "nrz": "one edge train; each pulse starts at the edge that ended the previous one",
    "rz": "both edges drawn on their own",
    "fixed_on": "the falling edge a fixed on-time after its own rising edge",
    "fixed_off": "the rising edge a fixed off-time after the previous pulse's falling edge",
}

ABOUT = {
    "ctdsm": "The loop file's loop for ideal amplifiers. Its loop filter's poles are the resonator pair, so "
             "every term is of Table II, which is exact in the edge errors.",
    "ctdsm_dc": "The ctdsm circuit with both NTF zeros at DC: the loop file's out-of-band gain, first integrator "
                "gain, second integrator scale and design RC, the divider at 0 and the CT coefficients solved "
                "again. Its double pole at z = 1 gives Table I terms of order 2 and 1.",
    "architecture_a": "Architecture A of Table III, H_A(s) = r1/s + r2/s^2 + r3/s^3 on the input less the DAC "
                      "(x1' = e, x2' = x1, x3' = x2, comparator input r1 x1 + r2 x2 + r3 x3). Its three NTF zeros "
                      "lie at DC, so its terms are Table I's of order 3, 2 and 1.",
    "architecture_b": "Architecture B of Table III, H_B(s) = r1/s + (r21 s + r22)/(s^2 + sp^2) on the input less "
                      "the DAC (x1' = e, x2' = e - sp x3, x3' = sp x2, comparator input r1 x1 + r21 x2 + r22/sp x3), "
                      "with one NTF zero at DC and the pair at sp radians a period, sqrt(3/5) of the band edge. Its "
                      "terms are Table I's of order 1 and a Table II pair.",
}


def terms(parts):
    """The kinds of term in each part of an expansion."""
    found = []
    for expansion, delay in parts:
        orders = [str(term.order) for term in expansion.terms if isinstance(term, errormap.Integrator)]
        pairs = sum(1 for term in expansion.terms if isinstance(term, errormap.Pole) and term.pair)
        singles = sum(1 for term in expansion.terms if isinstance(term, errormap.Pole) and not term.pair)
        named = " and ".join([", ".join(orders[:-1]), orders[-1]]) if len(orders) > 1 else "".join(orders)
        kinds = ([f"Table I of order{'s' if len(orders) > 1 else ''} {named}"] if orders else []) \
            + ([f"{pairs} Table II pair" + ("s" if pairs > 1 else "")] if pairs else []) \
            + ([f"{singles} Table II pole" + ("s" if singles > 1 else "")] if singles else [])
        found.append(f"{expansion.alpha:.3f} to {expansion.beta:.3f}"
                     + (" a period later" if delay else "") + ": " + ", ".join(kinds))
    return "; ".join(found)


def exact(loop, design):
    """True where every term of the loop's expansions, for every pulse, is Table I's of order 1
    or Table II's, which are exact in the edge errors."""
    return all(term.order == 1 for shape in ("nrz", "rz")
               for expansion, _ in architectures.setting(loop, design, shape).parts()
               for term in expansion.terms if isinstance(term, errormap.Integrator))


def coefficients(setting):
    """The readout and direct DAC path of a loop given as a state-space model of its own."""
    readout, (_, direct) = setting.space.output(setting.node)
    found = ", ".join(f"{state} {value:.6g}" for state, value in zip(setting.space.states, readout))
    return f"readout {found}; direct DAC path {direct:.6g}"


def loops_section(design):
    lines = ["## Loops", "",
             "Every loop is single-bit at OSR 64. The NTF is in powers of z^-1; A and B take a third-order "
             f"Butterworth high-pass for their poles with an out-of-band gain of {architectures.THIRD_ORDER_GAIN:g}.",
             ""]
    for loop in jitter.LOOPS:
        numerator, denominator = architectures.ntf_of(loop, design)
        matched = f" at the design RC of {design['ntf']['design_rc']:.3f}, and run at nominal RC" \
            if loop.startswith("ctdsm") else ""
        lines += [f"### {loop}", "", ABOUT[loop], "",
                  f"The CT coefficients are solved for the NTF{matched}: numerator "
                  f"{', '.join(f'{value:.6g}' for value in numerator)}; denominator "
                  f"{', '.join(f'{value:.6g}' for value in denominator)}; largest gain "
                  f"{ntf.largest_gain(numerator, denominator):.3f}.", "",
                  "| Pulse shapes | Edges (periods) | Terms of the DT model | Given as |", "|---|---|---|---|"]
        for shapes in (("nrz",), ("rz", "fixed_on", "fixed_off")):
            setting = architectures.setting(loop, design, shapes[0])
            given = "terms of the NTF's loop filter, held against the state-space model" \
                if setting.given is not None else "a state-space model, expanded"
            lines.append(f"| {', '.join(shapes)} | {setting.alpha:.3f} to {setting.beta:.3f} | "
                         f"{terms(setting.parts())} | {given} |")
        if loop.startswith("architecture"):
            lines += ["", "Coefficients, in periods, with the DAC entering at one over the pulse width: "
                      + "; ".join(f"{shapes}: {coefficients(architectures.setting(loop, design, shape))}"
                                  for shapes, shape in (("NRZ", "nrz"), ("RZ", "rz"))) + "."]
        lines.append("")
    return lines


def beside(points, previous, name):
    """The simulator's SNR at the smallest and the largest jitter of the ctdsm loops, from the previous report
    and from this study, for each pulse shape and kind of jitter."""
    low, high = jitter.label(min(jitter.JITTER)), jitter.label(max(jitter.JITTER))
    lines = ["## Beside the loop before", "",
             f"The loop file's loop before the trimmed RC span was derived over the untrimmed span, RC 0.59 to 1.55. "
             f"Its figures come from the report \"{name}\", which `make jitter` wrote for that loop. Simulator SNR "
             f"in dB at sigma "
             f"{low} T and {high} T:", "",
             f"| Loop | Pulse shape | Jitter | Before, {low} | Now, {low} | Before, {high} | Now, {high} |",
             "|---|---|---|---|---|---|---|"]
    fresh = {(found.loop, found.shape, found.kind, jitter.label(found.sigma)): float(np.mean(found.simulated))
             for found in points}
    for loop in ("ctdsm", "ctdsm_dc"):
        for shape in jitter.SHAPES:
            for kind in jitter.KINDS:
                keys = [(loop, shape, kind, level) for level in (low, high)]
                missing = [key for key in keys if key not in previous or key not in fresh]
                if missing:
                    raise ValueError(f"the report \"{name}\" or this study has no row for {', '.join(missing[0])}")
                lines.append(f"| {loop} | {shape} | {kind} | {previous[keys[0]][1]:.2f} | {fresh[keys[0]]:.2f} | "
                             f"{previous[keys[1]][1]:.2f} | {fresh[keys[1]]:.2f} |")
    return lines + [""]


def write(design, points, previous=None, previous_name=None):
    """The report; given the figures of a previous report, the ctdsm loops' figures beside its own."""
    missed = jitter.misses(points)
    lines = [
        "# Jitter study",
        "",
        f"This report is generated by `make jitter`, which runs `{COMMAND}` with seed {jitter.SEED}. "
        "Rerun the command after any change to the loop file or to the models, rather than edit the report.",
        "",
        "The study compares two models of DAC clock jitter on four loops at nominal RC with ideal amplifiers: the "
        "ctdsm loop that the loop file derives for ideal amplifiers, the same circuit with both NTF zeros at DC, "
        "and Architectures A and B of Table III of \"Analysis of Clock-Jitter Effects in Continuous-Time "
        "Delta-Sigma Modulators Using Discrete-Time Models\". The DT model maps the jittered edges of each DAC "
        "pulse into coefficient errors on the terms of the loop filter's partial-fraction expansion, by the "
        "error-mapping terms of Tables I and II of that paper. The errors act on the DAC path only, and the input "
        "path is the exact sampled response to the tone. Table II's terms are exact in the edge errors and Table "
        "I's are first order in them. The edge-timed simulator of the loop model integrates the CT loop exactly "
        "from edge to edge. Both read one seeded list of edge errors at each point, and every loop draws the same "
        "list at a given point. A point misses when the two mean SNRs differ by more than "
        f"{jitter.LIMIT:g} dB, or when its input error passes {jitter.INPUT_LIMIT:g}.",
        "",
        "A flipped decision parts the two models' records for good, since the modulator is chaotic, so the SNR "
        "compares only their statistics. The input error compares the models themselves: both are driven open loop "
        "from the simulator's jitter-free decisions, with the same jittered edges, and it is the rms of the DT "
        "model's comparator input less the simulator's over the rms of the simulator's less its jitter-free "
        "input, the share of the jitter's effect on the comparator input that the DT model misses. Table II's "
        "terms leave only rounding, Table I's first-order terms a share of the order of the squared edge errors, "
        "and a term of the wrong sign or size a share of the order of one.",
        "",
        "## Set-up",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| NRZ pulse | ctdsm loops: {design['clock']['alpha']:.3f} to {design['clock']['beta']:.3f} periods, the "
        f"design's retimed pulse; A and B: {architectures.NRZ_EDGES[0]:g} to {architectures.NRZ_EDGES[1]:g} "
        "periods, the reference's NRZ pulse |",
        f"| RZ pulses | {architectures.RZ_EDGES[0]:g} to {architectures.RZ_EDGES[1]:g} periods; the CT "
        "coefficients are solved for each loop's NTF at these edges, with the DAC raised by one over the width |",
        f"| Input | tone at {span.TONE_DBFS:g} dBFS in bin {spectrum.TONE_BIN} |",
        f"| Records | {jitter.RECORDS} a point, each {spectrum.POINTS} samples after {span.SETTLE} settling periods |",
        "| SNR | Hann window, noise in bins 2 to 32 less the tone's three bins, mean of the records |",
        f"| Jitter | sigma/T of {', '.join(jitter.label(sigma) for sigma in jitter.JITTER)} |",
        "",
        "| Pulse shape | Edges |",
        "|---|---|",
    ]
    lines += [f"| {shape} | {RULES[shape]} |" for shape in jitter.SHAPES]
    lines += [
        "",
        "Independent jitter draws every edge error on its own, with standard deviation sigma. Accumulated jitter "
        "sums steps of sigma divided by the square root of the number of periods, the effective jitter of "
        "Section III.A, so the last edge of a record has the standard deviation sigma.",
        "",
        "An NRZ pulse ends after the next sample. The DT model splits it there into two parts, each inside one "
        "period, and the sample itself carries no error. A loop given as a state-space model has its filter "
        "expanded for each part: the poles at s = 0 become Table I terms and the others Table II terms. A loop "
        "given as terms has them held against its state-space model's pulse response without jitter before the "
        f"DT model runs (within {jitter.label(errormap.AGREE)} of the largest sample over {errormap.AGREE_PERIODS} "
        "periods).",
        "",
        "The NRZ estimate adds e[n] = (v[n] - v[n-1]) dt[n] of \"DAC reconstruction jitter derivation in CT "
        "delta-sigma modulators\" to the simulator's jitter-free output, with dt[n] the error of the rising edge "
        "of pulse n. It models the NRZ pulse only and is printed beside the RZ shapes for comparison. The tonality "
        "index is that of Section IV of \"A Study on the Effects of Accumulated and Independent Clock Jitter on "
        f"Discrete-Time Delta-Sigma Modulators\", with m = {jitter.DOMINANT}, taken on the simulator's output with "
        "a rectangular window and with DC and the tone's bin left out.",
        "",
    ]
    lines += loops_section(design)
    if previous is not None:
        lines += beside(points, previous, previous_name)
    lines += ["## Results", "", "SNR in dB. The difference is the DT model's mean less the simulator's."]
    summary = []
    for loop in jitter.LOOPS:
        own = jitter.of_loop(points, loop)
        if not own:
            raise ValueError(f"the study holds no point of {loop}")
        lines += ["", f"## {loop}"]
        for _, shape, kind, rows in jitter.groups(own):
            lines += ["", f"### {loop}, {shape}, {kind} jitter", "",
                      "| sigma/T | DT model | Simulator | NRZ estimate | Difference | Input error | Tonality index |",
                      "|---|---|---|---|---|---|---|"]
            for found in rows:
                lines.append(f"| {jitter.label(found.sigma)} | {np.mean(found.modelled):.2f} | "
                             f"{np.mean(found.simulated):.2f} | {np.mean(found.estimated):.2f} | "
                             f"{found.difference:.2f} | {found.input_error:.1e} | {np.mean(found.tonality):.3f} |")
        largest = jitter.worst(own)
        share = max(own, key=lambda found: found.input_error)
        first = jitter.divergence(own)
        apart = jitter.departure(own)
        own_missed = jitter.misses(own)
        decisions = max(found.disagreement for found in own)
        lines += ["", f"### {loop}: agreement and findings", "",
                  f"The largest difference is {abs(largest.difference):.2f} dB ({largest.shape}, {largest.kind} "
                  f"jitter, sigma {jitter.label(largest.sigma)} T), against the limit of {jitter.LIMIT:g} dB, and the "
                  f"largest input error {share.input_error:.1e} ({share.shape}, {share.kind} jitter, sigma "
                  f"{jitter.label(share.sigma)} T), against {jitter.INPUT_LIMIT:g}. "
                  + (f"{len(own_missed)} of {len(own)} points miss, the first at sigma {jitter.label(first)} T."
                     if own_missed else f"None of the {len(own)} points misses.")
                  + (f" The two models first make a decision otherwise at sigma {jitter.label(apart)} T, and at "
                     f"most {100 * decisions:.3g}% of the settled decisions of any point differ."
                     if apart else " The two models make the same decisions at every point.")
                  + (" Every term of this loop is exact in the edge errors." if exact(loop, design) else ""), "",
                  "SNR lost by the simulator from the smallest to the largest jitter of the sweep, and the "
                  "simulator's SNR at the largest:", "",
                  "| Pulse shape | Independent loss (dB) | Accumulated loss (dB) | Independent SNR at "
                  f"{jitter.label(max(jitter.JITTER))} (dB) |",
                  "|---|---|---|---|"]
        independent = jitter.conclusion(own, loop, "independent")
        accumulated = jitter.conclusion(own, loop, "accumulated")
        if independent.largest != max(jitter.JITTER):
            raise ValueError(f"the study of {loop} does not reach sigma {jitter.label(max(jitter.JITTER))} T")
        for shape in jitter.SHAPES:
            lines.append(f"| {shape} | {independent.loss[shape]:.1f} | {accumulated.loss[shape]:.1f} | "
                         f"{independent.snr[shape]:.2f} |")
        lines += [""] + [f"- {line}" for line in jitter.findings(independent) + jitter.findings(accumulated)[:1]]
        summary.append(f"| {loop} | {abs(largest.difference):.2f} ({largest.shape}, {largest.kind}, "
                       f"{jitter.label(largest.sigma)}) | {share.input_error:.1e} | "
                       f"{jitter.label(first) if first else 'none'} | "
                       f"{jitter.label(apart) if apart else 'none'} | "
                       f"{'yes' if independent.least == 'fixed_on' else 'no, ' + independent.least} | "
                       f"{independent.distance:.1f} |")
    lines += ["", "## Summary", "",
              "| Loop | Largest difference, dB (shape, kind, sigma/T) | Largest input error | First miss at sigma/T "
              "| Decisions first "
              "differ at sigma/T | Fixed-ON RZ least sensitive, independent jitter | NRZ less fixed-OFF RZ at "
              f"{jitter.label(max(jitter.JITTER))}, independent (dB) |",
              "|---|---|---|---|---|---|---|"] + summary
    lines += ["", (f"{len(missed)} of {len(points)} points miss; each is listed in the pending list under "
                   f"{jitter.PENDING_PREFIX}LOOP_SHAPE_KIND." if missed else f"None of the {len(points)} points misses.")]
    for miss in missed:
        lines.append(f"- miss: {miss.loop}, {miss.shape}, {miss.kind} jitter, sigma {jitter.label(miss.sigma)} T: "
                     f"DT model {np.mean(miss.modelled):.2f} dB, simulator {np.mean(miss.simulated):.2f} dB, "
                     f"input error {miss.input_error:.1e}")
    return "\n".join(lines) + "\n"


def title(path):
    """The report's title, its first heading."""
    for line in jitter.read_text(path, "jitter report").splitlines():
        if line.startswith("# "):
            return line[2:].strip()
    raise ValueError(f"the jitter report {path} has no title")


def read(path):
    """The report's figures: (loop, shape, kind, sigma label) to the DT model's and the simulator's mean SNR."""
    text = jitter.read_text(path, "jitter report")
    figures = {}
    current = None
    for line in text.splitlines():
        if line.startswith("#"):
            # a table of figures belongs to the heading just above it
            heading = HEADING.match(line)
            current = heading.groups() if heading else None
            continue
        row = ROW.match(line)
        if row and current:
            figures[(*current, row.group(1))] = (float(row.group(2)), float(row.group(3)))
    if not figures:
        raise ValueError(f"the jitter report {path} holds no result rows")
    return figures


def stale(points, figures, tolerance=STALE_DB):
    """Lines naming every point whose figures the report lacks or gives otherwise."""
    found = []
    for point in points:
        key = (point.loop, point.shape, point.kind, jitter.label(point.sigma))
        fresh = (float(np.mean(point.modelled)), float(np.mean(point.simulated)))
        if key not in figures:
            found.append(f"the report has no row for {key[0]}, {key[1]}, {key[2]} jitter, sigma {key[3]} T")
        elif max(abs(a - b) for a, b in zip(fresh, figures[key])) > tolerance:
            found.append(f"{key[0]}, {key[1]}, {key[2]} jitter, sigma {key[3]} T: fresh {fresh[0]:.2f} and "
                         f"{fresh[1]:.2f} dB, "
                         f"report {figures[key][0]:.2f} and {figures[key][1]:.2f} dB")
    return found
