# ============================================================================
# conftest.py             shared kit, build and GDS edit fixtures
# ============================================================================
from pathlib import Path

import klayout.db as db
import pytest

from matchcells.catalog import blocks, cells
from matchcells.tech import get_tech


@pytest.fixture(scope="session")
def tech():
    return get_tech()


@pytest.fixture(scope="session")
def built_blocks():
    """The block instances that the session's build writes, by name."""
    return {block.name: block for block in blocks()}


@pytest.fixture(scope="session")
def build(tmp_path_factory, built_blocks):
    folder = tmp_path_factory.mktemp("build")
    for cell in cells():
        cell.write(folder)
    for block in built_blocks.values():
        block.write(folder)
    return folder


@pytest.fixture
def edit_gds(tmp_path):
    def edit(source, cell_name, change):
        layout = db.Layout()
        layout.read(str(source))
        change(layout, layout.cell(cell_name))
        target = tmp_path / Path(source).name
        layout.write(str(target))
        return target

    return edit
