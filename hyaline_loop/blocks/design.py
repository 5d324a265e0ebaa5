import re
from pathlib import Path

from hyaline_loop import spice
from hyaline_loop.blocks import record
from hyaline_loop.files import BuildError, read_toml, write_whole

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$")

# sky130_fd_pr__res_xhigh_po at nominal, as the kit's ngspice model gives it: the body is the sheet
# resistance times the effective squares, and each head is HEAD_OHM_UM over (effective width + HEAD_WIDTH_UM)
SHEET_OHM = 2000.0
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41
WIDTH_LOSS_UM = 0.056
LENGTH_LOSS_UM = 0.0592
GRID_UM = 0.005
# one of the kit's five widths; the resistor array will set r1's geometry once it is drawn
R1_WIDTH_UM = 1.41
# the side of c1's square mim unit, until the mim array sets it
C1_UNIT_UM = 20.0

LOOP_VALUES = {"r1_ohm": "r1", "c1_f": "c1", "r2_ohm": "r2", "c2_f": "c2", "rz_ohm": "rz", "divider": "divider",
               "divider_ohm": "divider_ohm", "fs_ratio": "fs_ratio", "dac1_ratio": "dac1_ratio",
               "dac2_ratio": "dac2_ratio"}


def xhigh_length(resistance, width):
    effective = width - WIDTH_LOSS_UM
    body = resistance - 2 * HEAD_OHM_UM / (effective + HEAD_WIDTH_UM)
    return round((body * effective / SHEET_OHM + LENGTH_LOSS_UM) / GRID_UM) * GRID_UM


def supply_name(vdd):
    return f"fs_{vdd:g}".replace(".", "v") + "_v"


def loop_lines(loop_path, limits):
    # imported here so that the netlist commands start without numpy
    from hyaline_loop.gmid import ota
    from hyaline_loop.loop import loopfile, spectrum
    table = loopfile.read(loop_path)
    values = table["values"]
    lines = [f"* loop of ctdsm at nominal rc, from {loop_path}"]
    lines += [f".param {name} = {values[key]:.9g}" for name, key in LOOP_VALUES.items()]
    lines.append("* nominal full scale at each supply, peak")
    lines += [f".param {supply_name(vdd)} = {values['fs_ratio'] * vdd:.9g}" for vdd in spice.supplies(limits)]
    lines.append(f"* fft tone, bin {spectrum.TONE_BIN} of {spectrum.POINTS}")
    lines.append(f".param tone_hz = {spectrum.tone_frequency(period=table['clock']['period']):.9g}")
    lines.append("* res_xhigh_po geometry of r1 and its dac copy, until the resistor array sets it")
    lines.append(f".param r1_w_um = {R1_WIDTH_UM:g}")
    lines.append(f".param r1_l_um = {xhigh_length(values['r1'], R1_WIDTH_UM):.6g}")
    amplifiers = table["amplifiers"]
    low, high = amplifiers["window"]
    lines.append("* design gbw of the amplifiers at nominal rc and the window of gbw times rc over it")
    lines.append(f".param gbw_design_hz = {amplifiers['gbw_hz']:.9g}")
    lines.append(f".param gbw_window_low = {low:g}")
    lines.append(f".param gbw_window_high = {high:g}")
    lines.append("* a square unit of c1 and its capacitance at typical, from the kit's capacitance per area and growth")
    lines.append(f".param c1_unit_um = {C1_UNIT_UM:g}")
    area, growth = ota.MIM["typical"]
    lines.append(f".param c1_unit_f = {area * (C1_UNIT_UM + growth) ** 2:.6g}")
    return lines


def comparator_model(path):
    from hyaline_loop.loop import delay
    table = read_toml(path, "no such comparator record").get("delay")
    try:
        return delay.Model(float(table["d0_s"]), float(table["d1_s"]), float(table["x1"]))
    except (TypeError, KeyError, ValueError) as error:
        raise BuildError(f"{path}: [delay] needs d0_s, d1_s and x1 of a delay model ({error})") from None


def comparator_lines(path):
    model = comparator_model(path)
    return [f"* comparator delay d0 + d1/|v|^x1 at tt, from {path}",
            f".param comparator_d0_s = {model.d0:.6g}", f".param comparator_d1_s = {model.d1:.6g}",
            f".param comparator_x1 = {model.x1:.6g}"]


def build(sizes_path, record_path, loop_path, limits, output, comparator=None):
    # the nominal currents are copied from the sizing record and never simulated here, so that
    # a sizing fault in the netlist under test can't move the nominal that judges it
    values = record.bias(sizes_path)
    currents = record.quiescent_currents(record_path, limits)
    loop = loop_lines(loop_path, limits)
    lines = [f"* design parameters of ctdsm, written by hyaline_loop.blocks from {sizes_path}, {record_path} "
             f"and {loop_path}",
             record.bias_lines(values).rstrip(),
             f"* mismatch-free class-ab quiescent current of ota at {record.IQ_SUPPLY} V, uA, from the sizing record"]
    lines += [f".param iq_{corner}_ua = {current:.6g}" for corner, current in currents.items()]
    if comparator is not None:
        lines += comparator_lines(comparator)
    return write_whole(output, "\n".join(lines + loop) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: no design parameter file; run make netlist")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = PARAMETER.match(line)
        if match is None:
            raise BuildError(f"{path}:{number}: can't read '{line.strip()}'")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise BuildError(f"{path}:{number}: {match[2]} is not a number") from None
    return values
