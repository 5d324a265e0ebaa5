"""The loop file: the loop of ctdsm at nominal RC, its figures over the span and its limits."""
import math
import tomllib
from hyaline_loop.files import BuildError, read_toml, write_whole

COMMAND = "hyaline-loop loop"
VALUES = ("fs_ratio", "r1", "c1", "r2", "c2", "rz", "divider", "divider_ohm", "dac1_ratio", "dac2_ratio")
CLOCK = ("period", "alpha", "beta", "retime")
NTF = ("out_of_band_gain", "zero_fraction", "design_rc", "zero_hz", "a1", "second_scale")
SPAN = ("rc", "sqnr_db", "sqnr_error_db", "peak_v1_v", "peak_v2_v", "stable", "within_swing")
SPAN_SETTINGS = ("tone_dbfs", "supply_v", "records", "seed")
LIMITS = ("rc", "supply_v", "gbw_hz", "gbw_met", "reference_sqnr_db", "slew1_v_per_s", "slew2_v_per_s", "slope1_v_per_s", "slope2_v_per_s", "rz_step_v",
          "rz_step_cost_db", "rz_step_error_db")
OVERLOAD = ("rc", "supply_v", "burst_periods", "records", "envelope_v", "burst_peak_v", "recovery_periods",
            "recovered")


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
    """design holds the tables clock, ntf, values, span, overload and limits."""
    lines = [f"# written by `{COMMAND}` (hyaline_loop.loop); rewrite it with make loop, never by hand",
             f"# seed {design['span']['seed']}, {design['span']['records']} records of 4096 a point"]
    for name in ("clock", "ntf", "values", "span", "overload", "limits"):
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


def check(table, path):
    for section, keys in (("clock", CLOCK), ("ntf", NTF), ("values", VALUES), ("span", SPAN + SPAN_SETTINGS),
                          ("limits", LIMITS), ("overload", OVERLOAD)):
        if not isinstance(table.get(section), dict):
            raise BuildError(f"{path}: no [{section}] table")
        missing = [key for key in keys if key not in table[section]]
        if missing:
            raise BuildError(f"{path}: [{section}] lacks {', '.join(missing)}")
    for key in VALUES:
        positive(table["values"], key, path, "values")
    if not table["values"]["divider"] < 1:
        raise BuildError(f"{path}: values.divider = {table['values']['divider']} is not below 1")
    for key in CLOCK:
        positive(table["clock"], key, path, "clock")
    clock = table["clock"]
    if not 0 < clock["alpha"] < 1 or abs(clock["beta"] - clock["alpha"] - 1) > 1e-9:
        raise BuildError(f"{path}: clock.alpha {clock['alpha']} and beta {clock['beta']} are not an NRZ pulse")
    lengths = {len(table["span"][key]) if isinstance(table["span"][key], list) else -1 for key in SPAN}
    if len(lengths) != 1 or -1 in lengths or 0 in lengths:
        raise BuildError(f"{path}: the [span] lists must all hold one entry for each rc")
    for key in ("gbw_hz", "slew1_v_per_s", "slew2_v_per_s", "slope1_v_per_s", "slope2_v_per_s", "rz_step_v"):
        positive(table["limits"], key, path, "limits")
    return table


def read(path):
    return check(read_toml(path, "no loop file; run make loop"), path)


def loop_of(table):
    """The loop dictionary that the circuit module builds from."""
    values = table["values"]
    clock = table["clock"]
    return {**{key: float(values[key]) for key in VALUES}, "alpha": float(clock["alpha"]),
            "beta": float(clock["beta"]), "retime": float(clock["retime"])}
