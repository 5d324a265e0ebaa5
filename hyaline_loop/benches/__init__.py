import math
from pathlib import Path

from hyaline_loop.files import BuildError


def settings(environment, *names):
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BuildError(f"{' and '.join(missing)} must be set")
    return [environment[name] for name in names]


def run_log(folder):
    log = Path(folder, "run.log")
    if not log.is_file():
        raise BuildError(f"{log}: no such log")
    return log.read_text()


def number(word, line):
    """A finite number from one word of a log line, or a clear error naming the line."""
    try:
        value = float(word)
    except ValueError:
        raise BuildError(f"can't read '{line.strip()}'") from None
    if not math.isfinite(value):
        raise BuildError(f"can't read '{line.strip()}'")
    return value
