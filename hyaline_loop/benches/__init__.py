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
