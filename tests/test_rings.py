# ============================================================================
# test_rings.py           guard ring closure in the matching checker
# ============================================================================
import random

import klayout.db as db
import pytest

from matchcells.checks.layout import CheckError
from matchcells.checks.matching import check
from matchcells.catalog import cells
from matchcells.primitives import GuardRing

NAMES = [cell.name for cell in cells()]
RINGS = [cell.name for cell in cells() if isinstance(cell, GuardRing)]


def gds(build, name):
    return build / "gds" / f"{name}.gds"


def ring_lines(path, name):
    return [line for line in check(path, name).lines if line.what == "ring"]


# closed rings
def test_catalogue_holds_both_rings():
    assert [name.split("_")[2] for name in RINGS] == ["ptap", "ntap"]


@pytest.mark.parametrize("name", [name for name in NAMES if not name.startswith("cap_array")])
def test_catalogue_rings_close(build, name):
    found = ring_lines(gds(build, name), name)
    assert found and all(line.ok and "Activ closed, Metal1 closed" in line.text for line in found)


# gap in one layer
@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
@pytest.mark.parametrize("name", RINGS)
def test_gap_reported(build, edit_gds, tech, name, layer):
    def cut(layout, cell):
        shapes = cell.shapes(layout.find_layer(*tech.layer(layer)))
        region = db.Region(shapes)
        frame = region.bbox()
        middle = frame.center().x
        gap = db.Box(middle - 200, frame.bottom - 100, middle + 200, frame.center().y)
        shapes.clear()
        shapes.insert(region - db.Region(gap))

    other = "Metal1" if layer == "Activ" else "Activ"
    found = ring_lines(edit_gds(gds(build, name), name, cut), name)
    assert len(found) == 1 and not found[0].ok
    assert f"{layer} open" in found[0].text and f"{other} closed" in found[0].text


# unusable files
def test_empty_cell(tmp_path):
    layout = db.Layout()
    layout.create_cell("guard_ring_ptap_10x10")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(CheckError):
        check(tmp_path / "empty.gds", "guard_ring_ptap_10x10")


def test_cell_not_in_gds(build):
    with pytest.raises(CheckError, match="no cell nocell"):
        check(gds(build, RINGS[0]), "nocell")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(2).randbytes(4096))
    with pytest.raises(CheckError, match="unreadable"):
        check(path, RINGS[0])


def test_missing_gds(tmp_path):
    with pytest.raises(CheckError):
        check(tmp_path / "absent.gds", RINGS[0])
