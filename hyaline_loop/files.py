import tomllib
from pathlib import Path


class BuildError(Exception):
    """A missing or garbled input, or a build that can't go on."""


def read_toml(path, missing):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: {missing}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{path}: {error}") from None


def write_whole(output, text):
    # through a partial file, so that a failed build leaves no half-written output
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(output)
    return output
