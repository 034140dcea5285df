# ============================================================================
# test_catalogue.py       catalogue against the signoff configuration
# ============================================================================
import tomllib
from pathlib import Path

from matchcells.catalog import cells
from matchcells.primitives import CapArray, CascodeMirror, CcPair
from matchcells.primitives.guard_ring import ring_maximum_nm
from matchcells.tech import GRID_NM, get_tech, nm

ROOT = Path(__file__).resolve().parents[1]


def config():
    return tomllib.loads((ROOT / "signoff" / "matchcells.toml").read_text())


def test_signoff_lists_every_catalogue_cell():
    assert config()["library"]["cells"] == [cell.name for cell in cells()]


def test_names_unique():
    names = [cell.name for cell in cells()]
    assert len(names) == len(set(names))


def odd_multiple(value_um):
    return nm(value_um) // GRID_NM % 2 == 1


def test_catalogue_holds_the_edges():
    catalogue = cells()
    for primitive in (CcPair, CascodeMirror):
        assert any(isinstance(cell, primitive) and odd_multiple(cell.ring_width) for cell in catalogue)
    assert any(isinstance(cell, CapArray) and 2.6 < cell.unit < 4.9 and odd_multiple(cell.unit) for cell in catalogue)
    widest = ring_maximum_nm(get_tech())
    assert any(nm(getattr(cell, "ring_width", 0)) == widest for cell in catalogue)


def test_catalogue_holds_row_pairs_and_four_finger_units():
    catalogue = cells()
    assert any(isinstance(cell, CascodeMirror) and cell.row_pairs > 1 for cell in catalogue)
    assert any(isinstance(cell, CascodeMirror) and cell.unit_fingers == 4 for cell in catalogue)
    for pattern in ("1d", "2d"):
        assert any(isinstance(cell, CcPair) and cell.unit_fingers == 4 and cell.pattern == pattern
                   for cell in catalogue)


def test_every_fault_patch_says_it_is_deliberate():
    for fault in config().get("fault", []):
        first = (ROOT / fault["patch"]).read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug"), fault["name"]
