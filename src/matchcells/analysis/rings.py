# ============================================================================
# rings.py                guard ring closure in diffusion and Metal1
# ============================================================================
import klayout.db as db

from matchcells.tech import get_tech
from matchcells.views.gds import read_cell

LAYERS = ("Activ", "Metal1")


class RingError(RuntimeError):
    pass


def load(path, cell_name):
    return read_cell(path, cell_name, RingError)


def loops(layout, cell, name, tech=None):
    """Merged polygons of a layer that hold exactly one hole, drawn in the top cell."""
    tech = tech or get_tech()
    layer, datatype = tech.layer(name)
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db.Region(cell.shapes(index)).merged()
    return [polygon for polygon in region.each() if polygon.holes() == 1]


def ring_problems(path, cell_name):
    """Empty when Activ and Metal1 each close at least one loop in the top cell."""
    layout, cell = load(path, cell_name)
    if cell.bbox().empty():
        raise RingError(f"{path}: cell {cell_name} holds no shapes")
    problems = []
    for name in LAYERS:
        if not loops(layout, cell, name):
            problems.append(f"{cell_name}: {name} closes no loop")
    return problems
