from pathlib import Path

import pytest

from hyaline_loop.blocks import design
from hyaline_loop.blocks.netlist import BuildError

WRITTEN = {"tt": 10.0, "ss_hot": 20.0}


def test_design_currents_hold_against_the_extracted_ota():
    extracted = Path("build/extracted/ota.spice")
    assert extracted.is_file(), "no extracted ota; run make extract"
    values = design.read("build/netlist/design.spice")
    written = {name[3:-3]: value for name, value in values.items() if name.startswith("iq_")}
    _, measured = design.currents("sizes/ota.toml", extracted, "benches/iq.sp", "signoff/ctdsm.limits.toml")
    distance, corner = design.disagreement(written, measured)
    assert distance <= 0.05, f"{corner}: {measured[corner]:.3f} uA extracted against {written[corner]:.3f} uA"


@pytest.mark.parametrize("measured, distance, corner", [
    ({"tt": 10.51, "ss_hot": 20.2}, 0.051, "tt"),
    ({"tt": 10.1, "ss_hot": 18.98}, 0.051, "ss_hot"),
    ({"tt": 9.49, "ss_hot": 20.0}, 0.051, "tt"),
])
def test_disagreement_is_the_worst_corner_in_either_order(measured, distance, corner):
    found = design.disagreement(WRITTEN, measured)
    assert found[0] == pytest.approx(distance) and found[1] == corner


def test_disagreement_needs_the_same_corners():
    with pytest.raises(BuildError, match="corners differ"):
        design.disagreement(WRITTEN, {"tt": 10.0})
