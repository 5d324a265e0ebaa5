from pathlib import Path

from hyaline_loop.benches import number, post
from hyaline_loop.files import BuildError

RAMPS = {"1u": ("fast", 1e-6), "100u": ("slow", 100e-6)}
CURRENTS = ("ib1", "ib2", "ib3", "ifs")
BAND = 0.01
# a current that ends below this has not started, and its settling time is the whole window after the ramp
STARTED_A = 0.1e-6


def ramps(text):
    """The data file of each ramp, from the lines 'startup_ramp RAMP FILE' of the run log."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "startup_ramp":
            continue
        if len(words) != 3 or words[1] not in RAMPS:
            raise BuildError(f"can't read '{line.strip()}'")
        if words[1] in found:
            raise BuildError(f"two lines of startup_ramp {words[1]}")
        found[words[1]] = words[2]
    missing = [ramp for ramp in RAMPS if ramp not in found]
    if missing:
        raise BuildError(f"the run log lacks startup_ramp {', '.join(missing)}")
    return found


def waveform(path):
    """Rows of time and the four currents, from wrdata with one scale and a header of names."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: no such data file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BuildError(f"{path}: fewer than two samples")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != 1 + len(CURRENTS):
            raise BuildError(f"{path}: can't read '{line.strip()}'")
        rows.append([number(word, line) for word in words])
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BuildError(f"{path}: the times do not rise")
    return rows


def settling(rows, ramp):
    """Time from the end of the ramp until every current stays within 1% of its final value, and the
    currents that never started."""
    finals = rows[-1][1:]
    idle = [name for name, final in zip(CURRENTS, finals) if abs(final) < STARTED_A]
    if idle:
        return rows[-1][0] - ramp, idle
    # the first sample of the last run inside the band, so that the time is never short
    settled = rows[0][0]
    for row, following in zip(rows, rows[1:]):
        if any(abs(value - final) > BAND * abs(final) for value, final in zip(row[1:], finals)):
            settled = following[0]
    return max(settled - ramp, 0.0), []


def figures(text, folder):
    found = {}
    for ramp, name in ramps(text).items():
        speed, length = RAMPS[ramp]
        seconds, idle = settling(waveform(Path(folder, name)), length)
        for current in idle:
            print(f"note: {current} never started after the {ramp}s ramp")
        found[f"startup_{speed}_us"] = seconds * 1e6
    found["startup_us"] = max(found.values())
    return found


def main(environment):
    return post(environment, lambda text, folder: figures(text, folder))
