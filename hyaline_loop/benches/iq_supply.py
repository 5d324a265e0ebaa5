import argparse
import re
import sys
from pathlib import Path

from hyaline_loop.benches import number, post
from hyaline_loop.files import BuildError, write_whole

SUPPLIES = [round(2.7 + 0.1 * step, 1) for step in range(10)]
LINE = re.compile(r"^iq_supply (\w+)\b[^:]*: (.*)$")
# the corners that the document plots
PLOTTED = ("tt", "ss_cold", "ff_hot")


def name(supply):
    return f"iq_{supply:.1f}_ua".replace(".", "v")


def points(text):
    """The quiescent current at each supply of the sweep, from the lines 'iq_supply_point VDD IQ'."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "iq_supply_point":
            continue
        if len(words) != 3:
            raise BuildError(f"can't read '{line.strip()}'")
        supply, current = round(number(words[1], line), 3), number(words[2], line)
        if supply in found:
            raise BuildError(f"two points at {supply:g} V")
        found[supply] = current
    missing = [f"{supply:g}" for supply in SUPPLIES if supply not in found]
    if missing:
        raise BuildError(f"the run log lacks the points at {', '.join(missing)} V")
    return {name(supply): found[supply] for supply in SUPPLIES}


def sweeps(text):
    """Each corner's figures from the output of signoff sim, mismatch lines left out."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match is None or "mismatch" in line:
            continue
        figures = dict(re.findall(r"(\w+)=([-+\d.eE]+)", match[2]))
        try:
            found[match[1]] = [float(figures[name(supply)]) for supply in SUPPLIES]
        except (KeyError, ValueError):
            raise BuildError(f"can't read the sweep of '{line.strip()[:80]}'") from None
    return found


def plot(text, output, corners=PLOTTED):
    # imported here so that the post script runs without matplotlib
    import matplotlib
    matplotlib.use("svg")
    from matplotlib import pyplot
    found = sweeps(text)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise BuildError(f"the log has no sweep at {', '.join(missing)}")
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    for corner in corners:
        axes.plot(SUPPLIES, found[corner], marker="o", label=corner)
    axes.set_xlabel("vdd (V)")
    axes.set_ylabel("class-ab quiescent current (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    partial = Path(str(output) + ".partial")
    figure.savefig(partial, format="svg", metadata={"Date": None, "Creator": "hyaline_loop.benches.iq_supply"})
    pyplot.close(figure)
    text = partial.read_text()
    partial.unlink()
    return write_whole(output, text)


def main(environment):
    return post(environment, lambda text, folder: points(text))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="plot the quiescent current against supply from signoff sim's output")
    parser.add_argument("log", help="output of signoff sim signoff/ctdsm.toml iq_supply")
    parser.add_argument("output", help="the svg to write")
    options = parser.parse_args()
    try:
        path = Path(options.log)
        if not path.is_file():
            raise BuildError(f"{path}: no such log")
        print(f"wrote {plot(path.read_text(), options.output)}")
    except BuildError as error:
        sys.exit(f"error: {error}")
