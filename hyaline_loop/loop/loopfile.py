"""The loop file: the loop of ctdsm at nominal RC, its figures over the span and its limits."""
import math
import tomllib
from hyaline_loop.files import BuildError, read_toml, write_whole

COMMAND = "hyaline-loop loop"
VALUES = ("fs_ratio", "r1", "c1", "r2", "c2", "rz", "divider", "divider_ohm", "dac1_ratio", "dac2_ratio")
CLOCK = ("period", "alpha", "beta", "retime")
NTF = ("out_of_band_gain", "zero_fraction", "design_rc", "zero_hz", "built_zero_hz", "built_zero_radius",
       "built_out_of_band_gain", "a1", "second_scale")
SPAN = ("rc", "sqnr_db", "sqnr_error_db", "amplifier_sqnr_db", "amplifier_sqnr_error_db", "peak_v1_v", "peak_v2_v",
        "stable", "within_swing")
SPAN_SETTINGS = ("tone_dbfs", "supply_v", "records", "seed")
AMPLIFIERS = ("gbw_hz", "met", "design_phase_margin_deg", "window", "phase_margin_deg", "costed_phase_margin_deg",
              "upper_edge_deg", "retimes_s", "records", "seed",
              "cost_limit_db", "worst_cost_db", "worst_error_db", "worst_rc", "worst_factor",
              "worst_phase_margin_deg", "worst_retime_s", "grid_hz", "grid_worst_cost_db", "grid_met",
              "untracked_spread", "untracked_worst_cost_db", "untracked_worst_rc", "factors", "cost_rc", "cost_factor",
              "cost_db", "cost_error_db")
LIMITS = ("rc", "supply_v", "slew1_v_per_s", "slew1_rc", "slew2_v_per_s", "slew2_rc", "slew1_at_rc_v_per_s",
          "slew2_at_rc_v_per_s", "slope1_v_per_s", "slope2_v_per_s", "rz_step_v", "rz_step_rc", "rz_step_cost_db",
          "rz_step_error_db", "reset_rc", "reset_slew1_v_per_s", "reset_slew2_v_per_s")
OVERLOAD = ("rc", "reset", "supply_v", "burst_periods", "records", "envelope_v1_v", "envelope_v2_v",
            "burst_peak_v1_v", "burst_peak_v2_v", "recovery_periods", "recovered")
RESET = ("code", "k", "span", "rc", "sqnr_db", "sqnr_error_db", "peak_v1_v", "peak_v2_v", "stable", "within_swing",
         "records", "seed")
TRIM = ("k_low", "k_high", "step", "codes", "threshold", "reset_code", "c1_fixed", "c1_parts", "c2_fixed", "c2_parts",
        "untrimmed", "residual_least", "residual_greatest", "rc", "code", "k", "residual", "sqnr_db", "sqnr_error_db",
        "records", "seed")
SECTIONS = ("clock", "ntf", "values", "ideal", "amplifiers", "span", "reset", "trim", "overload", "limits")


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


def same_lengths(table, keys, path, section, what):
    lengths = {len(table[key]) if isinstance(table[key], list) else -1 for key in keys}
    if len(lengths) != 1 or -1 in lengths or 0 in lengths:
        raise BuildError(f"{path}: the {what} lists of [{section}] must all hold one entry for each rc")


def check_trim(table, path):
    """The bank: 16 codes of equal steps in k, a fixed part and four binary parts of each capacitor."""
    for key in ("k_low", "k_high", "step", "threshold", "c1_fixed", "c2_fixed"):
        positive(table, key, path, "trim")
    if table["codes"] != 16 or table["reset_code"] not in range(16):
        raise BuildError(f"{path}: trim.codes = {table['codes']!r} and reset_code = {table['reset_code']!r} are not "
                         f"16 codes with the reset code among them")
    if not table["k_low"] < table["k_high"] or not math.isclose(
            table["step"], (table["k_high"] - table["k_low"]) / (table["codes"] - 1), rel_tol=1e-6):
        raise BuildError(f"{path}: trim.step = {table['step']!r} is not (k_high - k_low) / 15")
    for name in ("c1", "c2"):
        parts, fixed = table[f"{name}_parts"], table[f"{name}_fixed"]
        if not isinstance(parts, list) or len(parts) != 4 or not all(
                isinstance(part, (int, float)) and not isinstance(part, bool) and part > 0 for part in parts) \
                or not all(math.isclose(part, parts[0] * 2 ** bit, rel_tol=1e-6) for bit, part in enumerate(parts)):
            raise BuildError(f"{path}: trim.{name}_parts = {parts!r} is not four binary-weighted capacitors")
        if not math.isclose(parts[0] / fixed, table["step"] / table["k_low"], rel_tol=1e-6):
            raise BuildError(f"{path}: trim.{name}_fixed = {fixed!r} is not k_low over step times the least part")
    same_lengths(table, ("rc", "code", "k", "residual", "sqnr_db", "sqnr_error_db"), path, "trim", "code")


def check(table, path):
    for section, keys in (("clock", CLOCK), ("ntf", NTF), ("values", VALUES), ("ideal", VALUES),
                          ("amplifiers", AMPLIFIERS), ("span", SPAN + SPAN_SETTINGS), ("reset", RESET),
                          ("trim", TRIM), ("limits", LIMITS), ("overload", OVERLOAD)):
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
    same_lengths(table["span"], SPAN, path, "span", "span")
    same_lengths(table["reset"], RESET[3:10], path, "reset", "reset")
    same_lengths(table["overload"], OVERLOAD[:2] + OVERLOAD[5:], path, "overload", "overload")
    check_trim(table["trim"], path)
    amplifiers = table["amplifiers"]
    for key in ("gbw_hz", "design_phase_margin_deg"):
        positive(amplifiers, key, path, "amplifiers")
    pair(amplifiers, "window", path, "amplifiers", 0, 2)
    pair(amplifiers, "phase_margin_deg", path, "amplifiers", 0, 90)
    if not isinstance(amplifiers["met"], bool):
        raise BuildError(f"{path}: amplifiers.met = {amplifiers['met']!r} is not true or false")
    for key in ("slew1_v_per_s", "slew2_v_per_s", "slew1_rc", "slew2_rc"):
        positive(table["limits"], key, path, "limits")
    same_lengths(table["limits"], ("rc", "slew1_at_rc_v_per_s", "slew2_at_rc_v_per_s", "slope1_v_per_s",
                                   "slope2_v_per_s", "rz_step_v"), path, "limits", "slew")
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
