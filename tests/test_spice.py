import pytest

from hyaline_loop import spice
from hyaline_loop.blocks import design
from hyaline_loop.blocks.netlist import BuildError

DECK = """* divider
v1 a 0 2
r1 a b 1k
r2 b 0 1k
.control
op
echo "half = $&v(b)"
{extra}
.endc
.end
"""


def test_a_clean_run_gives_its_figures(tmp_path):
    text = spice.run(DECK.format(extra=""), tmp_path)
    assert spice.figures(text)["half"] == pytest.approx(1.0)


@pytest.mark.parametrize("line", ["Warning: source stepping failed", "error: the servo left out"])
def test_a_failed_operating_point_or_error_line_voids_the_run(tmp_path, line):
    with pytest.raises(spice.SimulationError, match=line.split(":")[0]):
        spice.run(DECK.format(extra=f'echo "{line}"'), tmp_path)


def test_bias_comes_from_the_sizes_file(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("[bias]\nibias_ua = 2\n")
    assert design.bias(sizes) == {"ibias_ota": pytest.approx(2e-6)}
    for text in ("[bias]\nibias_ua = 0\n", "[bias]\nibias_ua = true\n", "[bias]\n", "[bias\n"):
        sizes.write_text(text)
        with pytest.raises(BuildError):
            design.bias(sizes)
    with pytest.raises(BuildError, match="no such sizes file"):
        design.bias(tmp_path / "none.toml")
