import os
import re
import subprocess
from pathlib import Path

from hyaline_loop.files import BuildError, read_toml

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# after gmin and source stepping both fail, ngspice falls back to a transient
# operating point that it calls successful even when the solution is garbage
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|undefined parameter|"
                     r"unable to open|could not find a valid modelname|source stepping failed", re.I)


class SimulationError(Exception):
    pass


def specification(limits):
    return read_toml(limits, "no such specification")


def corners(limits):
    found = specification(limits).get("corner", [])
    if not found:
        raise BuildError(f"{limits}: names no corner")
    for corner in found:
        if not {"name", "process", "temp"} <= set(corner):
            raise BuildError(f"{limits}: a corner lacks name, process or temp: {corner}")
    return found


def supplies(limits):
    # every supply that a corner or a row of the specification names
    table = specification(limits)
    found = [corner.get("vdd") for corner in table.get("corner", [])]
    for row in table.get("spec", []):
        at = row.get("at", {}).get("vdd", [])
        found += at if isinstance(at, list) else [at]
    if not found or any(isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or vdd <= 0 for vdd in found):
        raise BuildError(f"{limits}: a supply is missing or not a positive number")
    return sorted(set(float(vdd) for vdd in found))


def models(process, passives="typ"):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBRARY)
    if not library.is_file():
        raise SimulationError(f"{library}: the kit's model library is missing")
    if passives == "typ":
        return f".lib {library} {process}\n"
    # the kit pairs its res and cap corners with typical devices only, so the section of the
    # process is written out with the passives of the corner swapped in
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if section is None or "res_nom" not in section[1] or passives not in ("low", "high"):
        raise SimulationError(f"{library}: no section {process} with passives {passives}")
    lines = []
    for line in section[1].strip().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            line = f".include {library.parent / words[1]}"
        lines.append(line.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
                     .replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}"))
    return "\n".join(lines) + "\n"


def header(process, temp, vdd, passives="typ"):
    return f"{models(process, passives)}.temp {temp}\n.param vdd={vdd}\n"


def environment(folder):
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder)}


def run(deck, folder, name="run", timeout=600):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=environment(folder))
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(text)
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise SimulationError(f"{path}: {'; '.join(failures[:3]) or f'exit code {done.returncode}'}")
    return text


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found
