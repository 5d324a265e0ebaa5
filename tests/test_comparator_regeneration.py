import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hyaline_loop import spice
from hyaline_loop.benches import delay as bench
from hyaline_loop.loop import delay

ROOT = Path(__file__).resolve().parents[1]
# the delay bench's table at tt and 3.3 V on the schematic (signoff sim signoff/ctdsm.toml delay --schematic
# --corner tt --at vdd=3.3), the mean of both signs at each overdrive
SCHEMATIC_TABLE = ROOT / "tests/cases/comparator_delay_tt_schematic.csv"
# the same bench on the extracted cell
EXTRACTED_TABLE = ROOT / "tests/cases/comparator_delay_tt.csv"

PRINTED = re.compile(r"^(\S+) = ([-+]?\d\.\d+e[-+]\d+)$")
# the latch held at its switching point: clk high, equal inputs at vdd/2, outputs tied by a source that
# carries no current there; gm and capacitances of the devices on outp
DECK = """* comparator at its switching point
{models}
.include {netlist}
vdd vdd 0 3.3
vclk clk 0 3.3
vinp inp 0 1.65
vinm inm 0 1.65
xdut inp inm clk dout doutb vdd 0 comparator
vtie xdut.outp xdut.outm 0
.control
op
print i(vtie)
print @m.xdut.xm4.{n}[gm] @m.xdut.xm6.{p}[gm]
print @m.xdut.xm4.{n}[capbd] @m.xdut.xm6.{p}[capbd] @m.xdut.xmr2.{p}[capbd]
print @m.xdut.xm3.{n}[cgg] @m.xdut.xm5.{p}[cgg] @m.xdut.xmbn2.{n}[cgg] @m.xdut.xmbp2.{p}[cgg]
.endc
.end
"""


def switching_point(tmp_path):
    deck = tmp_path / "switching.sp"
    deck.write_text(DECK.format(models=spice.models("tt"), netlist=ROOT / "build/netlist/comparator.spice",
                                n="msky130_fd_pr__nfet_g5v0d10v5", p="msky130_fd_pr__pfet_g5v0d10v5"))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                          env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"})
    values = {}
    for line in done.stdout.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match[1]] = float(match[2])
    assert abs(values["i(vtie)"]) < 1e-9, "the tie carries current, so the outputs are not at the switching point"
    gm = sum(value for name, value in values.items() if name.endswith("[gm]"))
    capacitance = sum(value for name, value in values.items() if name.endswith(("[capbd]", "[cgg]")))
    return gm, capacitance


def slope(path, count=4):
    """Delay per e-fold of input over the smallest inputs of a table, seconds."""
    inputs, delays = delay.read_table(path)
    order = np.argsort(inputs)[:count]
    return -np.polyfit(np.log(inputs[order]), delays[order], 1)[0]


# the hand figure takes the latch at its dc switching point with the clock high; in the transient the
# outputs fall from vdd with the pmos pair off at first, so the regeneration runs at less gm than that
@pytest.mark.xfail(strict=True, reason="slope 55.5 ps on the schematic at tt against C/gm of 22.0 ps "
                   "(11.9 fF, 542 uA/V), 2.5 times the hand figure")
def test_regeneration_time_constant_against_the_hand_figure(tmp_path):
    gm, capacitance = switching_point(tmp_path)
    hand = capacitance / gm
    measured = slope(SCHEMATIC_TABLE)
    assert measured == pytest.approx(hand, rel=0.3), \
        f"slope {measured * 1e12:.1f} ps against C/gm {hand * 1e12:.1f} ps ({capacitance * 1e15:.1f} fF, " \
        f"{gm * 1e6:.0f} uA/V)"


def test_fit_of_the_extracted_tt_table_within_five_percent():
    inputs, delays = delay.read_table(EXTRACTED_TABLE)
    fitted = delay.fit(inputs, delays, bench.FIT_TOLERANCE)
    misfit = np.abs(fitted.seconds(inputs) / delays - 1).max()
    assert misfit <= bench.FIT_TOLERANCE, f"the fitted model is {100 * misfit:.2f}% off a delay of the table"
    assert math.isfinite(fitted.x1) and fitted.x1 > 0
