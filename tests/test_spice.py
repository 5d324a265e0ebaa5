import pytest

from hyaline_loop import spice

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
