import hashlib
import json
import tomllib
from pathlib import Path

from hyaline_loop.blocks import design as parameters
from hyaline_loop.files import BuildError, write_whole
from hyaline_loop.optimise import limits, sizing

# the order of the sizes file that the hand calculation wrote
ORDER = ("mb0", "mb1", "mb2", "mb3", "mb4", "mb5", "mb6", "mc1", "mc2", "md1", "md2", "md3", "md4", "mn1", "mn2",
         "mn3", "mp1", "mp2", "mp3", "mp4", "mp5", "mp6", "mp7", "mn4", "mn5", "mn6", "mn7", "mp8", "mp9", "mn8", "mn9",
         "mpo", "mno", "cmp", "cmn")
SIZES = "ota.toml"
# the constant-gm reference of the bias cell, whose other devices the study does not size
REFERENCE = "bias.reference.toml"
RECORD = "ota.record.toml"


def number(value):
    if isinstance(value, bool):
        return str(value).lower()
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def sizes_text(sizes, command):
    lines = [f"# written by {command}; ota device sizes in um from the optimiser's study on the gm/ID tables"]
    for name in ORDER:
        lines += ["", f"[{name}]"] + [f"{key} = {number(value)}" for key, value in sizes[name].items()]
    lines += ["", "[bias]", f"ibias_ua = {number(sizes['bias']['ibias_ua'])}"]
    return "\n".join(lines) + "\n"


def digest(text):
    # as the sizing record takes it, of the parsed table
    return hashlib.sha256(json.dumps(tomllib.loads(text), sort_keys=True).encode()).hexdigest()


def reference_text(found, currents, command):
    degenerated, count = sizing.fingers(found.ratio * found.width)
    replica_count = sizing.fingers(found.width)[1]
    lines = [f"# written by {command}; constant-gm reference of the bias cell, sizes in um",
             "# m1 is the diode at the input pairs' gm/ID and length, m2 is ratio times as wide with r in its",
             "# source, above them a cascoded one-to-one pmos mirror that the study does not size",
             "", "[m1]", 'model = "sky130_fd_pr__nfet_g5v0d10v5"', f"w = {number(found.width)}",
             f"l = {number(found.length)}", f"nf = {replica_count}",
             "", "[m2]", 'model = "sky130_fd_pr__nfet_g5v0d10v5"', f"w = {number(degenerated)}",
             f"l = {number(found.length)}", f"nf = {count}", f"ratio = {found.ratio}",
             "", "[r]", 'model = "sky130_fd_pr__res_xhigh_po"', f"w = {number(parameters.R1_WIDTH_UM)}",
             f"l = {number(found.resistor_l_um)}", f"ohm = {number(found.resistor_ohm)}",
             "", "# the current of the loop at each corner, as ngspice will give it, which the ota takes as ibias",
             "[current_ua]"]
    lines += [f"{corner} = {number(value * 1e6)}" for corner, value in currents.items()]
    return "\n".join(lines) + "\n"


def record_text(points, sizes_digest, sizes_path, command, summary, currents, simulated=True):
    """The sizing record: the mismatch-free quiescent current at each corner, which the iq rows hold the design
    against, from the schematic when `simulated`, and the study's predicted figures at each corner and supply."""
    source = "mismatch-free runs of the schematic" if simulated else "the hand equations, not simulated"
    lines = [f"# written by {command}; [iq_ua] from {source}, [study] and [[point]] predicted by the hand",
             "# equations on the gm/ID tables",
             'cell = "ota"', f'sizes = "{sizes_path}"', f'sizes_digest = "{sizes_digest}"', "",
             "# mismatch-free class-ab quiescent current at each corner, "
             + ("at the sizes file's ibias_ua, as the benches bias ota" if simulated
                else "at the reference's current of each corner"),
             "[iq_ua]", f"supply_v = {limits.OBJECTIVE_SUPPLY}"]
    lines += [f"{corner} = {number(value)}" for corner, value in currents.items()]
    lines += ["", "[study]"] + [f"{key} = {json.dumps(value) if isinstance(value, str) else number(value)}"
                                for key, value in summary.items()]
    keys = ("ibias_ua", "supply_ua", "iq_ua", "gain_low_db", "gain_high_db", "gbw_rc_ratio", "gbw_read_mhz", "rc",
            "pm_int1_deg", "pm_int2_deg", "pm_follower_deg", "slew_v_per_us", "slew_needed_v_per_us", "excursion_mv",
            "edge_mv", "linear_mv", "noise_uv", "headroom_mv")
    lines += ["", "# predicted at the reference's current of each corner; iq_ua is the mismatch-free class-ab current"]
    for figures in points:
        values = row(figures)
        lines += ["", "[[point]]", f'corner = "{figures["corner"]}"', f"vdd = {figures['vdd']}"]
        lines += [f"{key} = {number(values[key])}" for key in keys]
    return "\n".join(lines) + "\n"


def row(figures):
    """A point's figures in the record's units."""
    return {"ibias_ua": figures["ibias_a"] * 1e6, "supply_ua": figures["supply_a"] * 1e6,
            "iq_ua": figures["iq_a"] * 1e6, "gain_low_db": figures["gain_low_db"],
            "gain_high_db": figures["gain_high_db"], "gbw_rc_ratio": figures["gbw_rc_ratio"],
            "gbw_read_mhz": figures["gbw_read_hz"] / 1e6, "rc": figures["rc"],
            "pm_int1_deg": figures["pm_int1_deg"], "pm_int2_deg": figures["pm_int2_deg"],
            "pm_follower_deg": figures["pm_follower_deg"], "slew_v_per_us": figures["slew_v_per_s"] / 1e6,
            "slew_needed_v_per_us": figures["slew_needed_v_per_s"] / 1e6, "excursion_mv": figures["excursion_v"] * 1e3,
            "edge_mv": figures["edge_v"] * 1e3, "linear_mv": figures["linear_v"] * 1e3,
            "noise_uv": figures["noise_v"] * 1e6, "headroom_mv": figures["headroom_v"] * 1e3}


def texts(best, command, summary, sizes_path="sizes/ota.toml", schematic=None):
    """The sizes, the reference and the record, each read back. Without the schematic's currents the record
    holds the predicted mismatch-free current at 2.7 V in their place."""
    if best.design is None or any(isinstance(figures, str) for figures in best.points):
        raise BuildError("the study's best point has no solved figures: " + "; ".join(best.errors[:3]))
    currents = {figures["corner"]: figures["ibias_a"] for figures in best.points
                if figures["vdd"] == limits.OBJECTIVE_SUPPLY}
    # the benches bias ota from one ideal source until the bias cell exists, so it takes the reference's
    # current at tt
    table = dict(best.design.sizes)
    table["bias"] = {"ibias_ua": round(currents["tt"] * 1e6, 4)}
    sizes = sizes_text(table, command)
    iq = schematic if schematic is not None else {
        figures["corner"]: figures["iq_a"] * 1e6 for figures in best.points if figures["vdd"] == limits.OBJECTIVE_SUPPLY}
    found = {SIZES: sizes, REFERENCE: reference_text(best.design.reference, currents, command),
             RECORD: record_text(best.points, digest(sizes), sizes_path, command, summary, iq, schematic is not None)}
    for name, text in found.items():
        try:
            tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise BuildError(f"{name} would not read back: {error}") from None
    return found


def write(folder, best, command, summary, sizes_path="sizes/ota.toml", schematic=None):
    """The sizes, the reference and the record, all made and read back before any of them is written."""
    found = texts(best, command, summary, sizes_path, schematic)
    return [write_whole(Path(folder) / name, text) for name, text in found.items()]
