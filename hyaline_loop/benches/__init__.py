import math
import sys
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


def post(environment, compute):
    """A post script's run: the figures that compute makes of the run log and its folder, printed as signoff
    reads them, or the error on stderr and exit status 1."""
    try:
        (folder,) = settings(environment, "SIGNOFF_DIR")
        for name, value in compute(run_log(folder), folder).items():
            print(f"{name} = {value:.4f}")
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
