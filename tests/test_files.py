import ast
from pathlib import Path

import pytest

from hyaline_loop import files, spice
from hyaline_loop.blocks import netlist
from hyaline_loop.loop import loopfile

LOOP = "sizes/ctdsm.loop.toml"


def test_toml_is_read():
    assert files.read_toml(LOOP, "none")["clock"]["alpha"] > 0


def test_missing_toml_fails_with_its_reason(tmp_path):
    with pytest.raises(files.BuildError, match="no such thing"):
        files.read_toml(tmp_path / "absent.toml", "no such thing")


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[values\nr1 = \n")
    with pytest.raises(files.BuildError, match="garbled.toml"):
        files.read_toml(path, "none")


@pytest.mark.parametrize("reader", [spice.corners, spice.supplies, netlist.read_sizes, loopfile.read])
def test_every_reader_fails_with_one_error_kind(tmp_path, reader):
    path = tmp_path / "garbled.toml"
    path.write_text("= 1\n")
    with pytest.raises(files.BuildError):
        reader(path)
    with pytest.raises(files.BuildError):
        reader(tmp_path / "absent.toml")


def test_whole_write_replaces_and_leaves_no_partial(tmp_path):
    path = tmp_path / "out" / "file.txt"
    files.write_whole(path, "one\n")
    files.write_whole(path, "two\n")
    assert path.read_text() == "two\n"
    assert sorted(item.name for item in path.parent.iterdir()) == ["file.txt"]


def test_loop_file_writer_gives_the_committed_bytes_back(tmp_path):
    written = loopfile.write(tmp_path / "loop.toml", loopfile.read(LOOP))
    assert written.read_bytes() == Path(LOOP).read_bytes()


def test_no_loop_module_imports_the_blocks():
    found = []
    for path in Path("hyaline_loop/loop").glob("*.py"):
        for node in ast.walk(ast.parse(path.read_text())):
            names = [node.module or ""] if isinstance(node, ast.ImportFrom) else \
                [alias.name for alias in node.names] if isinstance(node, ast.Import) else []
            found += [f"{path.name}: {name}" for name in names if name.startswith("hyaline_loop.blocks")]
    assert found == []
