# ============================================================================
# test_build.py           build command, view writes and drawing origin
# ============================================================================
import errno
import os
import subprocess
import sys
from pathlib import Path

import pytest

from matchcells import build
from matchcells.cell import Cell

VIEWS = [("gds", "gds"), ("netlist", "spice"), ("lef", "lef")]


class Plate(Cell):
    """One Metal1 plate with a port on it, drawn at a chosen corner."""

    def __init__(self, x=0, y=0, width=1000, height=500, text="first", broken=False):
        self.x, self.y, self.width, self.height = x, y, width, height
        self.text = text
        self.broken = broken

    @property
    def name(self):
        return "plate"

    @property
    def ports(self):
        return ["A"]

    def devices(self):
        if self.broken:
            raise ValueError("netlist fails")
        return [f"* {self.text}"]

    def draw(self, canvas):
        box = canvas.rect("Metal1", self.x, self.y, self.x + self.width, self.y + self.height)
        return {"A": ("Metal1", box)}


def view_paths(folder, name="plate"):
    return [Path(folder) / kind / f"{name}.{suffix}" for kind, suffix in VIEWS]


def contents(folder):
    return {path: path.read_bytes() for path in view_paths(folder)}


def part_files(folder):
    return sorted(path.name for path in Path(folder).rglob(".part-*"))


def failing(monkeypatch, method, suffix, error):
    """Path.method raises error on the part file ending in suffix and works elsewhere."""
    original = getattr(Path, method)

    def replacement(self, *args, **options):
        if self.name.startswith(".part-") and self.name.endswith(suffix):
            raise error
        return original(self, *args, **options)

    monkeypatch.setattr(Path, method, replacement)


@pytest.fixture
def written(tmp_path):
    Plate().write(tmp_path)
    return contents(tmp_path)


# ============================================================================
# command line
# ============================================================================
@pytest.mark.parametrize("argv", [["nosuchcell"], ["--bogus"], ["--out"], ["--out", ""], ["--out", "a", "b"]],
                         ids=["positional", "unknown-option", "out-without-folder", "out-empty", "two-folders"])
def test_bad_arguments_write_nothing(tmp_path, monkeypatch, capsys, argv):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(build, "cells", lambda: pytest.fail("cells were built"))
    with pytest.raises(SystemExit) as stopped:
        build.main(argv)
    assert stopped.value.code == 2
    assert capsys.readouterr().err.strip()
    assert list(tmp_path.iterdir()) == []


def test_names_write_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(build, "cells", lambda: [Plate()])
    monkeypatch.setattr(build, "blocks", lambda: pytest.fail("blocks were built"))
    assert build.main(["--names"]) == 0
    assert capsys.readouterr().out == "plate\n"
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("argv, folder", [([], "build"), (["--out", "views"], "views")], ids=["default", "out"])
def test_views_go_to_the_folder(tmp_path, monkeypatch, argv, folder):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(build, "cells", lambda: [Plate()])
    monkeypatch.setattr(build, "blocks", lambda: [])
    assert build.main(argv) == 0
    assert [path.name for path in tmp_path.iterdir()] == [folder]
    assert all(path.is_file() for path in view_paths(tmp_path / folder))


def test_module_refuses_a_positional(tmp_path):
    result = subprocess.run([sys.executable, "-m", "matchcells.build", "nosuchcell"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "unrecognized arguments: nosuchcell" in result.stderr
    assert list(tmp_path.iterdir()) == []


# ============================================================================
# view writes
# ============================================================================
def test_write_replaces_views(tmp_path, written):
    Plate(text="second").write(tmp_path)
    assert b"* second" in view_paths(tmp_path)[1].read_bytes()
    assert part_files(tmp_path) == []


def test_netlist_failure_keeps_views(tmp_path, written):
    with pytest.raises(ValueError, match="netlist fails"):
        Plate(text="second", broken=True).write(tmp_path)
    assert contents(tmp_path) == written
    assert part_files(tmp_path) == []


@pytest.mark.parametrize("suffix", ["spice", "lef"])
def test_staging_failure_keeps_views(tmp_path, monkeypatch, written, suffix):
    cause = OSError(errno.EROFS, "read-only staging")
    failing(monkeypatch, "write_text", suffix, cause)
    with pytest.raises(OSError) as raised:
        Plate(text="second").write(tmp_path)
    assert raised.value is cause
    assert contents(tmp_path) == written
    assert part_files(tmp_path) == []


def test_first_write_failure_leaves_nothing(tmp_path, monkeypatch):
    failing(monkeypatch, "write_text", "lef", OSError(errno.ENOSPC, "disk full"))
    with pytest.raises(OSError, match="disk full"):
        Plate().write(tmp_path)
    assert not any(path.exists() for path in view_paths(tmp_path))
    assert part_files(tmp_path) == []


def test_cleanup_tries_every_part(tmp_path, monkeypatch, written):
    cause = OSError(errno.ENOSPC, "disk full")
    failing(monkeypatch, "write_text", "lef", cause)
    failing(monkeypatch, "unlink", "gds", PermissionError(errno.EACCES, "cannot delete"))
    with pytest.raises(OSError) as raised:
        Plate(text="second").write(tmp_path)
    assert raised.value is cause
    assert any(".part-plate.gds" in note and "cannot delete" in note for note in raised.value.__notes__)
    assert part_files(tmp_path) == [".part-plate.gds"]
    assert contents(tmp_path) == written


def test_replace_failure_keeps_later_views(tmp_path, monkeypatch, written):
    cause = OSError(errno.EIO, "replace fails")
    original = os.replace

    def replace(source, target):
        if Path(target).suffix == ".spice":
            raise cause
        return original(source, target)

    monkeypatch.setattr(os, "replace", replace)
    with pytest.raises(OSError) as raised:
        Plate(text="second").write(tmp_path)
    assert raised.value is cause
    gds, netlist, lef = view_paths(tmp_path)
    assert netlist.read_bytes() == written[netlist]
    assert lef.read_bytes() == written[lef]
    assert gds.is_file()
    assert part_files(tmp_path) == []


@pytest.mark.parametrize("kind", ["gds", "netlist", "lef"])
def test_folder_in_place_of_a_view(tmp_path, kind):
    Plate().write(tmp_path)
    blocked = tmp_path / kind / f"plate.{dict(VIEWS)[kind]}"
    blocked.unlink()
    blocked.mkdir()
    others = {path: path.read_bytes() for path in view_paths(tmp_path) if path != blocked}
    with pytest.raises(IsADirectoryError, match="is a folder"):
        Plate(text="second").write(tmp_path)
    assert {path: path.read_bytes() for path in others} == others
    assert blocked.is_dir()
    assert part_files(tmp_path) == []


def test_folder_in_place_of_a_first_view(tmp_path):
    (tmp_path / "lef" / "plate.lef").mkdir(parents=True)
    with pytest.raises(IsADirectoryError):
        Plate().write(tmp_path)
    assert [path for path in tmp_path.rglob("*") if path.is_file()] == []


def test_interrupt_keeps_views(tmp_path, monkeypatch, written):
    failing(monkeypatch, "write_text", "lef", KeyboardInterrupt())
    with pytest.raises(KeyboardInterrupt):
        Plate(text="second").write(tmp_path)
    assert contents(tmp_path) == written
    assert part_files(tmp_path) == []


def test_other_files_untouched(tmp_path, monkeypatch):
    neighbours = {tmp_path / "netlist" / "other.spice": b"* other\n", tmp_path / "lef" / "other.lef": b"END\n"}
    for path, data in neighbours.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(data)
    failing(monkeypatch, "write_text", "lef", OSError(errno.EROFS, "read-only"))
    with pytest.raises(OSError, match="read-only"):
        Plate().write(tmp_path)
    assert {path: path.read_bytes() for path in neighbours} == neighbours


# ============================================================================
# drawing origin
# ============================================================================
@pytest.mark.parametrize("x, y", [(1, 0), (4, 0), (0, -1), (-5, 6), (-3, 7)],
                         ids=["x-over", "x-under", "y-under", "y-over", "both"])
def test_off_grid_corner_fails(x, y):
    with pytest.raises(RuntimeError, match=rf"^plate: .*corner \({x}, {y}\) nm is off the 5 nm grid"):
        Plate(x, y).layout()


@pytest.mark.parametrize("x, y", [(0, 0), (-5, 0), (0, 10), (-240, 2810)])
def test_on_grid_corner_moves_to_origin(x, y):
    plate = Plate(x, y)
    canvas = plate.layout()
    assert (canvas.top.bbox().left, canvas.top.bbox().bottom) == (0, 0)
    _, box = plate._pins["A"]
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, 1000, 500)


def test_off_grid_corner_writes_nothing(tmp_path):
    with pytest.raises(RuntimeError, match="off the 5 nm grid"):
        Plate(-3, 0).write(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_empty_drawing_fails():
    class Empty(Plate):
        def draw(self, canvas):
            return {}

    with pytest.raises(RuntimeError, match="plate: nothing was drawn"):
        Empty().layout()
