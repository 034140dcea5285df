# ============================================================================
# test_catalogue.py       catalogue against the signoff configuration
# ============================================================================
import tomllib
from pathlib import Path

from matchcells.catalog import cells

ROOT = Path(__file__).resolve().parents[1]


def config():
    return tomllib.loads((ROOT / "signoff" / "matchcells.toml").read_text())


def test_signoff_lists_every_catalogue_cell():
    assert config()["library"]["cells"] == [cell.name for cell in cells()]


def test_names_unique():
    names = [cell.name for cell in cells()]
    assert len(names) == len(set(names))


def test_every_fault_patch_says_it_is_deliberate():
    for fault in config().get("fault", []):
        first = (ROOT / fault["patch"]).read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug"), fault["name"]
