"""The loop file: the loop of ctdsm at nominal RC, its figures over the span and its limits."""
import math
import tomllib
from hyaline_loop.files import BuildError, read_toml, write_whole

COMMAND = "hyaline-loop loop"
VALUES = ("fs_ratio", "r1", "c1", "r2", "c2", "rz", "divider", "divider_ohm", "dac1_ratio", "dac2_ratio")
CLOCK = ("period", "alpha", "beta", "retime")
NTF = ("out_of_band_gain", "zero_fraction", "design_rc", "zero_hz", "a1", "second_scale")
SPAN = ("rc", "sqnr_db", "sqnr_error_db", "amplifier_sqnr_db", "amplifier_sqnr_error_db", "peak_v1_v", "peak_v2_v",
        "stable", "within_swing")
SPAN_SETTINGS = ("tone_dbfs", "supply_v", "records", "seed")
AMPLIFIERS = ("gbw_hz", "met", "design_phase_margin_deg", "window", "phase_margin_deg", "retimes_s", "records", "seed",
              "cost_limit_db", "worst_cost_db", "worst_error_db", "worst_rc", "worst_factor",
              "worst_phase_margin_deg", "worst_retime_s", "grid_hz", "grid_worst_cost_db", "grid_met",
              "untracked_spread", "untracked_worst_cost_db", "untracked_worst_rc", "factors", "cost_rc", "cost_factor",
              "cost_db", "cost_error_db")
LIMITS = ("rc", "supply_v", "slew1_v_per_s", "slew1_rc", "slew2_v_per_s", "slew2_rc", "slew1_at_rc_v_per_s",
          "slew2_at_rc_v_per_s", "slope1_v_per_s", "slope2_v_per_s", "rz_step_v", "rz_step_rc", "rz_step_cost_db",
          "rz_step_error_db")
OVERLOAD = ("rc", "supply_v", "burst_periods", "records", "envelope_v", "burst_peak_v", "recovery_periods",
            "recovered")
SECTIONS = ("clock", "ntf", "values", "ideal", "amplifiers", "span", "overload", "limits")


def number(text):
    return f"{text:.9g}" if isinstance(text, float) else str(text).lower() if isinstance(text, bool) else str(text)


def table_lines(name, entries):
    lines = [f"[{name}]"]
    for key, value in entries.items():
        if isinstance(value, (list, tuple)):
            value = "[" + ", ".join(number(item) for item in value) + "]"
        elif isinstance(value, str):
            value = f'"{value}"'
        else:
            value = number(value)
        lines.append(f"{key} = {value}")
    return lines


def write(path, design):
    """design holds a table for each of SECTIONS."""
    lines = [f"# written by `{COMMAND}` (hyaline_loop.loop); rewrite it with make loop, never by hand",
             f"# span: seed {design['span']['seed']}, {design['span']['records']} records of 4096 a point; "
             f"amplifier window: seed {design['amplifiers']['seed']}, {design['amplifiers']['records']} records"]
    for name in SECTIONS:
        lines += [""] + table_lines(name, design[name])
    text = "\n".join(lines) + "\n"
    # read back before it replaces anything, so that a bad table never lands
    check(tomllib.loads(text), path)
    return write_whole(path, text)


def positive(table, key, path, section):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BuildError(f"{path}: {section}.{key} = {value!r} is not a positive number")
    return float(value)


def pair(table, key, path, section, low, high):
    value = table.get(key)
    if not isinstance(value, list) or len(value) != 2 or not all(
            isinstance(item, (int, float)) and not isinstance(item, bool) for item in value) \
            or not low < value[0] < value[1] < high:
        raise BuildError(f"{path}: {section}.{key} = {value!r} is not two rising numbers between {low} and {high}")
    return value


def check(table, path):
    for section, keys in (("clock", CLOCK), ("ntf", NTF), ("values", VALUES), ("ideal", VALUES),
                          ("amplifiers", AMPLIFIERS), ("span", SPAN + SPAN_SETTINGS), ("limits", LIMITS),
                          ("overload", OVERLOAD)):
        if not isinstance(table.get(section), dict):
            raise BuildError(f"{path}: no [{section}] table")
        missing = [key for key in keys if key not in table[section]]
        if missing:
            raise BuildError(f"{path}: [{section}] lacks {', '.join(missing)}")
    for section in ("values", "ideal"):
        for key in VALUES:
            positive(table[section], key, path, section)
        if not table[section]["divider"] < 1:
            raise BuildError(f"{path}: {section}.divider = {table[section]['divider']} is not below 1")
    for key in CLOCK:
        positive(table["clock"], key, path, "clock")
    clock = table["clock"]
    if not 0 < clock["alpha"] < 1 or abs(clock["beta"] - clock["alpha"] - 1) > 1e-9:
        raise BuildError(f"{path}: clock.alpha {clock['alpha']} and beta {clock['beta']} are not an NRZ pulse")
    lengths = {len(table["span"][key]) if isinstance(table["span"][key], list) else -1 for key in SPAN}
    if len(lengths) != 1 or -1 in lengths or 0 in lengths:
        raise BuildError(f"{path}: the [span] lists must all hold one entry for each rc")
    amplifiers = table["amplifiers"]
    for key in ("gbw_hz", "design_phase_margin_deg"):
        positive(amplifiers, key, path, "amplifiers")
    pair(amplifiers, "window", path, "amplifiers", 0, 2)
    pair(amplifiers, "phase_margin_deg", path, "amplifiers", 0, 90)
    if not isinstance(amplifiers["met"], bool):
        raise BuildError(f"{path}: amplifiers.met = {amplifiers['met']!r} is not true or false")
    for key in ("slew1_v_per_s", "slew2_v_per_s", "slew1_rc", "slew2_rc"):
        positive(table["limits"], key, path, "limits")
    lengths = {len(table["limits"][key]) if isinstance(table["limits"][key], list) else -1
               for key in ("rc", "slew1_at_rc_v_per_s", "slew2_at_rc_v_per_s", "slope1_v_per_s", "slope2_v_per_s",
                           "rz_step_v")}
    if len(lengths) != 1 or -1 in lengths or 0 in lengths:
        raise BuildError(f"{path}: the slew lists of [limits] must all hold one entry for each rc")
    return table


def read(path):
    return check(read_toml(path, "no loop file; run make loop"), path)


def loop_of(table, section="values"):
    """The loop dictionary that the circuit module builds from: the loop as built, fitted
    for its amplifiers, or with section "ideal" the loop derived for ideal amplifiers."""
    values = table[section]
    clock = table["clock"]
    return {**{key: float(values[key]) for key in VALUES}, "alpha": float(clock["alpha"]),
            "beta": float(clock["beta"]), "retime": float(clock["retime"])}
