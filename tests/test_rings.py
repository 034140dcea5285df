# ============================================================================
# test_rings.py           guard ring closure check
# ============================================================================
import random

import klayout.db as db
import pytest

from matchcells.analysis.rings import RingError, ring_problems
from matchcells.catalog import cells
from matchcells.primitives import GuardRing

NAMES = [cell.name for cell in cells()]
RINGS = [cell.name for cell in cells() if isinstance(cell, GuardRing)]


def gds(build, name):
    return build / "gds" / f"{name}.gds"


# closed rings
def test_catalogue_holds_both_rings():
    assert [name.split("_")[2] for name in RINGS] == ["ptap", "ntap"]


@pytest.mark.parametrize("name", [name for name in NAMES if not name.startswith("cap_array")])
def test_catalogue_rings_close(build, name):
    assert ring_problems(gds(build, name), name) == []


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

    assert ring_problems(edit_gds(gds(build, name), name, cut), name) == [f"{name}: {layer} closes no loop"]


# unusable files
def test_empty_cell(tmp_path):
    layout = db.Layout()
    layout.create_cell("guard_ring_ptap_10x10")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(RingError):
        ring_problems(tmp_path / "empty.gds", "guard_ring_ptap_10x10")


def test_cell_not_in_gds(build):
    with pytest.raises(RingError, match="no cell nocell"):
        ring_problems(gds(build, RINGS[0]), "nocell")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(2).randbytes(4096))
    with pytest.raises(RingError, match="unreadable"):
        ring_problems(path, RINGS[0])


def test_missing_gds(tmp_path):
    with pytest.raises(RingError):
        ring_problems(tmp_path / "absent.gds", RINGS[0])
